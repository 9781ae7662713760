// Behavioural model of the macro: first count after wake-up at three temperatures and trim codes

`timescale 1ns / 1ps

module tb_mastif;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic [3:0]  trim = 4'd8;
  wire         bs, ready;
  wire  [12:0] count;
  wire         vdd = 1'b1;
  wire         vss = 1'b0;

  mastif dut (.*);

  always #500 clk = ~clk;

  real temperatures[3] = '{-40.0, 30.0, 100.0};
  int  codes[3] = '{0, 8, 15};

  // edges of the outputs against the clk edge before them
  realtime last_rise = 0.0, last_fall = 0.0;
  realtime ready_delay = -1.0, count_delay = -1.0;
  realtime bs_delay_min = 1.0e9, bs_delay_max = -1.0e9;
  int      bs_edges = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(posedge ready) ready_delay = $realtime - last_rise;

  always @(count)
    if ($realtime > 0.0) count_delay = $realtime - last_rise;

  // en falling resets bs at once, which is no clocked edge
  always @(bs)
    if ($realtime > 0.0 && en) begin
      bs_edges++;
      if ($realtime - last_fall < bs_delay_min) bs_delay_min = $realtime - last_fall;
      if ($realtime - last_fall > bs_delay_max) bs_delay_max = $realtime - last_fall;
    end

  // one conversion from standby
  task automatic convert(input real temperature_c, input int code);
    realtime start;
    en = 1'b0;
    #2000;
    dut.set_temperature(temperature_c);
    trim = 4'(code);
    @(negedge clk);
    en = 1'b1;
    start = $realtime;
    fork : wait_ready
      @(posedge ready);
      #5_000_000 $display("timeout at %0.1f C, code %0d", temperature_c, code);
    join_any
    disable wait_ready;
    #100;
    if (ready !== 1'b1) $fatal(1, "no ready at %0.1f C, code %0d", temperature_c, code);
    $display("case temperature_c %0.2f trim %0d count %0d vbe %.12e dvbe %.12e wake_us %0.3f",
             temperature_c, code, count, dut.vbe_now, dut.dvbe_now,
             ($realtime - 100.0 - start) / 1000.0);
  endtask

  initial begin
    foreach (temperatures[t])
      foreach (codes[c])
        convert(temperatures[t], codes[c]);
    $display("timing p1_rise_ns %0.3f p1_fall_ns %0.3f ready_ns %0.3f count_ns %0.3f bs_min_ns %0.3f bs_max_ns %0.3f bs_edges %0d",
             dut.P1_RISE_NS, dut.P1_FALL_NS, ready_delay, count_delay, bs_delay_min, bs_delay_max,
             bs_edges);
    $display("done");
    $finish;
  end

endmodule
