// mastif_ctrl with vectors of at most 32 bits, for d_cosim
// The Icarus shim of d_cosim hangs on a port wider than 32 bits, so the outputs take two ports.

`timescale 1ns / 1ps

module mastif_ctrl_cosim (
    input  wire [4:0]  pins_in,
    output wire [26:0] control,
    output wire [13:0] result
);

  // The whole-circuit conversion runs 128 integrating cycles, so the controller here converts over
  // 128 rather than 4096 and loads count and pulses ready inside the run. Cycles 1 to 128 are the
  // same as those of a 4096-cycle conversion.
  mastif_ctrl #(.CYCLES(128)) controller (
      .clk    (pins_in[0]),
      .en     (pins_in[1]),
      .bias_ok(pins_in[2]),
      .cmp    (pins_in[3]),
      .p1     (pins_in[4]),
      .gck    (control[0]),
      .bias_en(control[1]),
      .int_rst(control[2]),
      .bs     (control[3]),
      .sel    (control[9:4]),
      .swap   (control[10]),
      .vsel   (control[26:11]),
      .count  (result[12:0]),
      .ready  (result[13])
  );

endmodule
