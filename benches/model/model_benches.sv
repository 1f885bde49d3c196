// The model's benches in one build, so that a run pays for one Verilator compile; +bench= names the one
// that runs, and the others stay idle.
`timescale 1ps / 1fs

module model_benches;

  window_bench window ();
  lane_bench lane ();
  training_bench training ();

  initial begin
    string name;
    if (!$value$plusargs("bench=%s", name)) $fatal(1, "model_benches: +bench= is missing");
    if (name != "window_bench" && name != "lane_bench" && name != "training_bench")
      $fatal(1, "model_benches: there is no bench %0s", name);
  end

endmodule
