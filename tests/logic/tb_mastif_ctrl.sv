// Self-checking testbench of mastif_ctrl around a charge-balance model of the modulator

`timescale 1ns / 1ps

module tb_mastif_ctrl;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        bias_ok = 1'b0;
  logic        cmp = 1'b0;
  logic        p1 = 1'b0;
  wire         gck, bias_en, int_rst, bs, swap, ready;
  wire  [5:0]  sel;
  wire  [15:0] vsel;
  wire  [12:0] count;

  int failures = 0;
  int unknown_outputs = 0;

  mastif_ctrl dut (.*);

  // 1 MHz bench clock
  always #500 clk = ~clk;

  // phase generator: p1 rises 35 ns after gck, falls 5 ns after it
  always @(posedge gck) p1 <= #35 1'b1;
  always @(negedge gck) p1 <= #5 1'b0;

  // integrator model: +16 dVBE for bs = 0, -VBE for bs = 1, strobed at gck rising
  real vbe = 0.650;
  real dvbe = 0.0416;
  real residue = 0.0;
  always @(posedge gck) begin
    if (int_rst) residue = 0.0;
    else residue = residue + (bs ? -vbe : 16.0 * dvbe);
    cmp <= (residue > 0.0);
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures < 20) $display("FAIL %0t: %s", $time, what);
    end
  endtask

  function automatic int onehot_index(input logic [15:0] value);
    int hits;
    hits = 0;
    onehot_index = -1;
    for (int i = 0; i < 16; i++)
      if (value[i]) begin
        hits++;
        onehot_index = i;
      end
    if (hits != 1) onehot_index = -1;
  endfunction

  function automatic bit has_unknown();
    // reduction XOR: any x or z bit makes the result x
    return (^{gck, bias_en, int_rst, bs, sel, swap, vsel, count, ready}) === 1'bx;
  endfunction

  // cycle-by-cycle rules, checked on every rising edge of p1
  int   last_pointer, last_vsel, pointer_now, vsel_now;
  real  mu_model;
  logic last_bs, last_swap, last_int_rst, first_after_reset;
  int   ones_seen, cycles_seen, conversions;
  bit   tracking = 1'b0;

  always @(posedge p1) begin
    #2;
    if (tracking) begin
      pointer_now = onehot_index({10'b0, sel});
      vsel_now = onehot_index(vsel);
      check(pointer_now >= 0, "sel is not one-hot");
      check(vsel_now >= 0, "vsel is not one-hot");

      if (!last_int_rst) begin
        // the cycle that just ended integrated
        cycles_seen++;
        ones_seen += last_bs;
        if (last_bs) begin
          check(pointer_now == last_pointer, "DEM pointer moved after a VBE cycle");
          check(swap == last_swap, "swap moved after a VBE cycle");
        end else begin
          check(pointer_now == (last_pointer + 1) % 6, "DEM pointer did not step after a dVBE cycle");
          check(swap == (last_pointer == 5 ? ~last_swap : last_swap), "swap rule broken");
        end
        if (!int_rst) begin
          if (last_bs) check(vsel_now == (last_vsel + 1) % 16, "VBE unit did not step after a VBE cycle");
          else check(vsel_now == last_vsel, "VBE unit moved after a dVBE cycle");
        end
      end else begin
        check(pointer_now == last_pointer, "DEM pointer moved in a reset cycle");
      end

      if (ready) begin
        mu_model = 16.0 * dvbe / (vbe + 16.0 * dvbe);
        conversions++;
        check(cycles_seen == 4096, $sformatf("conversion of %0d cycles", cycles_seen));
        check(count == ones_seen, $sformatf("count %0d, bitstream ones %0d", count, ones_seen));
        check(count - 4096.0 * mu_model < 2.0 && 4096.0 * mu_model - count < 2.0,
              $sformatf("count %0d against model %0.1f", count, 4096.0 * mu_model));
        check(int_rst, "no reset cycle after a conversion");
      end
      if (int_rst) begin
        cycles_seen = 0;
        ones_seen = 0;
        check(vsel_now == 0, "VBE unit index not cleared by the reset cycle");
      end
      first_after_reset = last_int_rst && !int_rst;
    end
    last_pointer = onehot_index({10'b0, sel});
    last_vsel = onehot_index(vsel);
    last_swap = swap;
    last_int_rst = int_rst;
  end

  always @(negedge p1) begin
    #2;
    last_bs = bs;
    if (tracking && first_after_reset) check(bs == 1'b0, "first integrating cycle is not dVBE");
  end

  // random or all-ones start of every register, as after a supply ramp
  task automatic scramble(input bit all_ones);
    dut.sync    = all_ones ? '1 : 2'($urandom);
    dut.wake    = all_ones ? '1 : 4'($urandom);
    dut.cycle   = all_ones ? '1 : 13'($urandom);
    dut.ones    = all_ones ? '1 : 13'($urandom);
    dut.count   = all_ones ? '1 : 13'($urandom);
    dut.ready   = all_ones ? '1 : 1'($urandom);
    dut.pointer = all_ones ? '1 : 3'($urandom);
    dut.swap_q  = all_ones ? '1 : 1'($urandom);
    dut.int_rst_q = all_ones ? '1 : 1'($urandom);
    dut.bs_q    = all_ones ? '1 : 1'($urandom);
  endtask

  // supply ramp with en high: bias_ok rises later, outputs must come up known and clean
  task automatic power_up(input bit all_ones, input int seed);
    void'($urandom(seed));
    en = 1'b1;
    bias_ok = 1'b1;
    #1;
    // an edge-triggered model keeps a deposit made while its reset is already low, so the
    // registers wake up first and the bias detector then pulls the reset
    scramble(all_ones);
    #1;
    bias_ok = 1'b0;
    #(7300);
    bias_ok = 1'b1;
    repeat (5) @(posedge clk);
    #100;
    if (has_unknown()) begin
      unknown_outputs++;
      $display("FAIL %0t: unknown output after reset (start %0s)", $time, all_ones ? "all ones" : "random");
    end
    check(sel == 6'b000001 && swap == 1'b0, "DEM state not reset");
    check(count == 0, "count not cleared by reset");
  endtask

  initial begin
    // Icarus starts every register at x: reset from that start first
    en = 1'b0;
    #3000;
    power_up(1'b0, 11);
    tracking = 1'b1;

    // two conversions near mu = 1/2
    repeat (2) @(posedge ready);
    #2000;

    // standby: no gated clock, every register in reset
    tracking = 1'b0;
    en = 1'b0;
    #5000;
    check(gck == 1'b0 && p1 == 1'b0, "gated clock runs in standby");
    check(count == 0 && int_rst == 1'b1, "standby does not reset");

    // all-ones start, then a third conversion at another temperature (mu near 1/3)
    power_up(1'b1, 23);
    vbe = 0.70;
    dvbe = 0.0219;
    residue = 0.0;
    tracking = 1'b1;
    @(posedge ready);
    #2000;

    check(conversions == 3, $sformatf("%0d conversions seen", conversions));
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // watchdog
  initial begin
    #30_000_000;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
