// Training of the two-die link on the model: both dies leave power-on reset, the short trace is set
// through the register port, and each die's status and training time are read back when its sequence ends.
`timescale 1ps / 1fs

module training_bench;

  localparam logic [7:0] ADDR_CONTROL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h02;
  localparam logic [7:0] ADDR_TIME = 8'h03;
  localparam logic [7:0] ADDR_SWING = 8'h01;
  localparam logic [7:0] ADDR_DELAY = 8'h08;
  localparam logic [7:0] ADDR_TRIM = 8'h10;
  localparam int BITS = 16;

  int mode_value;
  int limit;
  int report_bit;

  logic [1:0]           ctl_clk = 2'b00;
  logic [1:0]           por_n = 2'b00;
  logic [1:0]           tx_clk2g = 2'b00;
  logic [1:0]           reg_write = 2'b00;
  logic [15:0]          reg_addr = {ADDR_STATUS, ADDR_STATUS};
  logic [63:0]          reg_wdata = '0;
  logic [63:0]          reg_rdata;
  logic [2*BITS*32-1:0] tx_word = '0;
  logic [2*BITS*32-1:0] rx_word;
  logic [1:0]           rx_word_valid;
  logic [1:0]           mode_long;

  trolleylink_link #(.BITS(BITS)) link (.*);

  // TX 2 GHz clocks, die B a little later; the control clock rises with every fourth 2 GHz edge
  for (genvar die = 0; die < 2; die++) begin : clocks
    initial if ($test$plusargs("bench=training_bench")) begin
      #(100.0 + 37.0 * die);
      forever begin
        for (int i = 0; i < 4; i++) begin
          tx_clk2g[die] = 1'b1;
          if (i == 0) ctl_clk[die] = 1'b1;
          if (i == 2) ctl_clk[die] = 1'b0;
          #250.0;
          tx_clk2g[die] = 1'b0;
          #250.0;
        end
      end
    end
  end

  task automatic write_register(input int die, input logic [7:0] address, input logic [31:0] value);
    @(negedge ctl_clk[die]);
    reg_write[die] = 1'b1;
    reg_addr[die * 8 +: 8] = address;
    reg_wdata[die * 32 +: 32] = value;
    @(negedge ctl_clk[die]);
    reg_write[die] = 1'b0;
    reg_addr[die * 8 +: 8] = ADDR_STATUS;
  endtask

  task automatic read_register(input int die, input logic [7:0] address, output logic [31:0] value);
    @(negedge ctl_clk[die]);
    reg_addr[die * 8 +: 8] = address;
    @(negedge ctl_clk[die]);
    @(negedge ctl_clk[die]);
    value = reg_rdata[die * 32 +: 32];
    reg_addr[die * 8 +: 8] = ADDR_STATUS;
  endtask

  // Training trace of the reported bit: one line a control clock with the sequencer's stage, the status
  // and the codes that the logic drives, read from inside the logic because the registers take three
  // clocks a read.
  bit tracing;
  int traced [2] = '{0, 0};
  for (genvar die = 0; die < 2; die++) begin : trace
    always @(posedge ctl_clk[die]) begin
      if (tracing && por_n[die]) begin
        $display("trace die %0d clock %0d stage %0d status %03h delay %0d trim %0d %0d %0d %0d", die, traced[die],
                 link.side[die].logic_die.stage, link.side[die].logic_die.status[11:0],
                 link.side[die].logic_die.rx_delay[report_bit * 7 +: 7],
                 link.side[die].logic_die.trim_code[report_bit * 24 +: 6],
                 link.side[die].logic_die.trim_code[report_bit * 24 + 6 +: 6],
                 link.side[die].logic_die.trim_code[report_bit * 24 + 12 +: 6],
                 link.side[die].logic_die.trim_code[report_bit * 24 + 18 +: 6]);
        traced[die]++;
      end
    end
  end

  initial if ($test$plusargs("bench=training_bench")) begin
    logic [31:0] status [2];
    logic [31:0] times [2];
    int ended;
    if (!$value$plusargs("mode=%d", mode_value)) $fatal(1, "training_bench: +mode= is missing");
    if (!$value$plusargs("limit=%d", limit)) limit = 6000;
    if (!$value$plusargs("bit=%d", report_bit)) report_bit = -1;
    tracing = $test$plusargs("trace") && report_bit >= 0;

    #5000.0;
    por_n = 2'b11;

    // the register block leaves reset through a two-flop synchroniser, so the mode waits a few clocks
    if (mode_value == 0) begin
      repeat (8) @(posedge ctl_clk[0]);
      fork
        write_register(0, ADDR_CONTROL, 32'h2);
        write_register(1, ADDR_CONTROL, 32'h2);
      join
    end

    // each die's sequence ends with bit 12 of its status
    ended = 0;
    for (int clock = 0; clock < limit && ended != 3; clock += 4) begin
      for (int die = 0; die < 2; die++) begin
        if (!ended[die]) begin
          read_register(die, ADDR_STATUS, status[die]);
          if (status[die][12]) ended[die] = 1'b1;
        end
      end
    end
    if (mode_long[0] !== (mode_value != 0) || mode_long[1] !== (mode_value != 0))
      $error("training_bench: the dies are in modes %b, not the trace's", mode_long);
    for (int die = 0; die < 2; die++) begin
      read_register(die, ADDR_STATUS, status[die]);
      read_register(die, ADDR_TIME, times[die]);
      $display("die %0d ended %0d clean %0d status %03h stage %0d done_clocks %0d lock_clocks %0d mode_long %0d",
               die, status[die][12], status[die][13], status[die][11:0], status[die][19:16], times[die][31:16],
               times[die][15:0], mode_long[die]);
    end

    // trained codes of one bit of each die, for the transistor lane
    tracing = 1'b0;
    if (report_bit >= 0) begin
      for (int die = 0; die < 2; die++) begin
        logic [31:0] word;
        read_register(die, ADDR_SWING, word);
        $display("die %0d swing %0d", die, word[3:0]);
        read_register(die, ADDR_DELAY + 8'(report_bit / 4), word);
        $display("die %0d bit %0d delay %0d", die, report_bit, word[(report_bit % 4) * 8 +: 7]);
        read_register(die, ADDR_TRIM + 8'(report_bit), word);
        for (int k = 0; k < 4; k++)
          $display("die %0d bit %0d slicer %0d trim %0d", die, report_bit, k, word[k * 8 +: 6]);
      end
    end
    $finish;
  end

endmodule
