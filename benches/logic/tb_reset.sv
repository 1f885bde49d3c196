// Reset test of trolleylink_logic, in which no output may be unknown (x or z) once power-on reset is
// asserted, first with no receive clocks, then with them running.
`timescale 1ps / 1fs

module tb_reset;

  localparam int BITS = 16;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic condition);
    checks++;
    if (!condition) failures++;
    $display("check %-62s %s", name, condition ? "pass" : "FAIL");
  endtask

  logic                ctl_clk = 1'b0;
  logic                tx_clk2g = 1'b0;
  logic                por_n = 1'b1;
  logic [BITS*8-1:0]   tx_d8;
  logic [3:0]          tx_swing;
  logic                mode_long;
  logic [BITS*8-1:0]   rx_d8 = '0;
  logic [BITS-1:0]     rx_clk2g = '0;
  logic [BITS-1:0]     rx_word_clk = '0;
  logic [BITS*24-1:0]  rx_trim;
  logic                rx_cal;
  logic [BITS*7-1:0]   rx_delay;
  logic                rx_reset;
  logic                reg_write = 1'b0;
  logic [7:0]          reg_addr = 8'h02;
  logic [31:0]         reg_wdata = '0;
  logic [31:0]         reg_rdata;
  logic [3:0]          link_out;
  logic [3:0]          link_in = '0;
  logic [BITS*32-1:0]  tx_word = '0;
  logic [BITS*32-1:0]  rx_word;
  logic                rx_word_valid;

  trolleylink_logic #(.BITS(BITS)) dut (
    .ctl_clk, .por_n, .tx_clk2g, .tx_d8, .tx_swing, .mode_long, .rx_d8, .rx_clk2g, .rx_word_clk,
    .rx_trim, .rx_cal, .rx_delay, .rx_reset, .reg_write, .reg_addr, .reg_wdata, .reg_rdata, .link_out,
    .link_in, .tx_word, .rx_word, .rx_word_valid
  );

  initial begin
    forever begin
      for (int i = 0; i < 4; i++) begin
        tx_clk2g = 1'b1;
        if (i == 0) ctl_clk = 1'b1;
        if (i == 2) ctl_clk = 1'b0;
        #250;
        tx_clk2g = 1'b0;
        #250;
      end
    end
  end

  // receive clocks of each bit at their own phase, and data from a fixed-seed xorshift
  logic        receive_running = 1'b0;
  logic [31:0] random_state = 32'h1357_9BDF;

  for (genvar b = 0; b < BITS; b++) begin : receive
    initial begin
      int count;
      count = 0;
      wait (receive_running);
      #(37 * b + 11);
      forever begin
        rx_clk2g[b] = 1'b0;
        #250;
        rx_clk2g[b] = 1'b1;
        #20;
        rx_word_clk[b] = (count % 4) < 2;
        #230;
        count++;
      end
    end
  end

  always @(negedge rx_clk2g[0]) begin
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    rx_d8 = {BITS / 4{random_state}};
  end

  // every output at every edge of the control clock
  int unknown_edges = 0;
  int edges = 0;
  logic watching = 1'b0;

  always @(posedge ctl_clk) begin
    #1;
    if (watching) begin
      edges++;
      if ($isunknown({tx_d8, tx_swing, mode_long, rx_trim, rx_cal, rx_delay, rx_reset, reg_rdata,
                      link_out, rx_word, rx_word_valid})) begin
        if (unknown_edges < 4) $display("  unknown output at %0t ps", $realtime);
        unknown_edges++;
      end
    end
  end

  initial begin
    #1000 por_n = 1'b0;
    #1;
    watching = 1'b1;
    check("no unknown output as soon as power-on reset is asserted",
          !$isunknown({tx_d8, tx_swing, mode_long, rx_trim, rx_cal, rx_delay, rx_reset, link_out,
                       rx_word, rx_word_valid, reg_rdata}));
    #20000 por_n = 1'b1;
    #400000;
    check($sformatf("no receive clocks: no unknown output over %0d control clocks", edges),
          unknown_edges == 0 && edges > 200);

    unknown_edges = 0;
    edges = 0;
    receive_running = 1'b1;
    link_in = 4'b0001;
    #10000 por_n = 1'b0;
    #20000 por_n = 1'b1;
    #1000000;
    check($sformatf("receive clocks running: no unknown output over %0d control clocks", edges),
          unknown_edges == 0 && edges > 500);
    check("the sequencer left clock present with the receive clocks running", dut.stage > 4'd1);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
