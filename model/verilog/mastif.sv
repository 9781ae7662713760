// Behavioural model of the Mastif macro, for simulation only.
// The conversion controller is the RTL itself. The bias start, the phase generator and the
// comparator are delays around it, and the modulator is the charge-balance loop of the Python model
// in real arithmetic, fed with the nominal part's VBE and dVBE at the set temperature and trim code.
// The temperature is a real variable of the instance (set_temperature), so the pins stay the macro's.

`timescale 1ns / 1ps

// Delays of the typical corner from clk or en crossing half the supply, in the wakeup bench's deck
// (kit-cell controller, schematic with the extracted core) run to 16 us
module mastif #(
    parameter real TEMPERATURE_C = 27.0,
    parameter real BIAS_START_NS = 168.0,
    parameter real P1_RISE_NS = 54.4,
    parameter real P1_FALL_NS = 23.3,
    parameter real STROBE_NS = 7.3
) (
    inout  wire        vdd,
    inout  wire        vss,
    input  wire        clk,
    input  wire        en,
    input  wire [3:0]  trim,
    output wire        bs,
    output wire [12:0] count,
    output wire        ready
);

  `include "mastif_figures.svh"

  localparam real TRANSFER_DVBE = 4.0;
  localparam real TRANSFER_VBE = 0.25;

  real temperature_c = TEMPERATURE_C;
  real vbe_now, dvbe_now;
  real held = 0.0;
  logic previous_bs = 1'b0;

  wire        gck, int_rst, p1, strobe;
  logic       cmp = 1'b0;

  task set_temperature(input real value);
    temperature_c = value;
  endtask

  // power-on
  // Icarus may start the controller's processes after the events of time zero, and its
  // asynchronous reset would then miss the first fall of en or bias_ok. Both stay unknown until
  // 1 ps, so that the reset sees an edge however the testbench starts en.
  logic powered, bias_ok;
  wire  en_controller = powered ? en : 1'bx;

  initial #0.001 powered = 1'b1;

  // bias start
  initial begin
    #0.001;
    forever begin
      bias_ok = 1'b0;
      wait (en === 1'b1);
      fork : start
        #(BIAS_START_NS) bias_ok = 1'b1;
        wait (en !== 1'b1);
      join_any
      disable start;
      wait (en !== 1'b1);
    end
  end

  // phase generator
  // P1_RISE_NS and P1_FALL_NS run from the clk edge to the controller's outputs, so they take in
  // the clock gate, the phase generator and the controller's own clock-to-output delay.
  assign #(P1_RISE_NS, P1_FALL_NS) p1 = gck;
  assign #(STROBE_NS, 0.0) strobe = gck;

  mastif_ctrl controller (
      .clk    (clk),
      .en     (en_controller),
      .bias_ok(bias_ok),
      .cmp    (cmp),
      .p1     (p1),
      .gck    (gck),
      .bias_en(),
      .int_rst(int_rst),
      .bs     (bs),
      .sel    (),
      .swap   (),
      .vsel   (),
      .count  (count),
      .ready  (ready)
  );

  // figures at the present temperature and code
  function automatic real spline(input bit dvbe, input int code, input real value);
    int interval;
    real x;
    interval = 0;
    while (interval < FIGURE_POINTS - 2 && value >= figure_temperature_c[interval + 1])
      interval++;
    x = value - figure_temperature_c[interval];
    if (dvbe)
      return dvbe_spline[code][interval][0] + dvbe_spline[code][interval][1] * x
             + dvbe_spline[code][interval][2] * x * x + dvbe_spline[code][interval][3] * x * x * x;
    return vbe_spline[code][interval][0] + vbe_spline[code][interval][1] * x
           + vbe_spline[code][interval][2] * x * x + vbe_spline[code][interval][3] * x * x * x;
  endfunction

  function automatic real integrator(input int figure, input real value);
    int interval;
    interval = 0;
    while (interval < INTEGRATOR_POINTS - 2 && value >= integrator_temperature_c[interval + 1])
      interval++;
    if (value <= integrator_temperature_c[0]) return integrator_figures[figure][0];
    if (value >= integrator_temperature_c[INTEGRATOR_POINTS - 1])
      return integrator_figures[figure][INTEGRATOR_POINTS - 1];
    return integrator_figures[figure][interval]
           + (integrator_figures[figure][interval + 1] - integrator_figures[figure][interval])
           / (integrator_temperature_c[interval + 1] - integrator_temperature_c[interval])
           * (value - integrator_temperature_c[interval]);
  endfunction

  // The table covers -40 to 100 C only. Outside it the model warns once and holds the nearest end
  // rather than extrapolating the spline.
  bit range_warned = 1'b0;

  function automatic real table_temperature();
    if (temperature_c >= FIGURE_LOW_C && temperature_c <= FIGURE_HIGH_C) return temperature_c;
    if (!range_warned) begin
      $warning("mastif: %0.2f C is outside %0.1f to %0.1f C, the figures of the nearest end are used",
               temperature_c, FIGURE_LOW_C, FIGURE_HIGH_C);
      range_warned = 1'b1;
    end
    return (temperature_c < FIGURE_LOW_C) ? FIGURE_LOW_C : FIGURE_HIGH_C;
  endfunction

  // integrator, one step at the end of each p2
  // The step is taken at gck rising, where p2 ends, and uses the bs and int_rst of the cycle that
  // ends there. The comparator then reads the held output at the strobe.
  always @(posedge gck) begin : integrate
    real at_c, gain, step;
    if (int_rst !== 1'b0) begin
      held = 0.0;
      previous_bs = 1'b0;
    end else if ((^{trim, bs}) === 1'bx) begin
      held = 0.0;
      previous_bs = 1'bx;
    end else begin
      at_c = table_temperature();
      vbe_now = spline(1'b0, trim, at_c);
      dvbe_now = spline(1'b1, trim, at_c);
      if (bs) begin
        gain = integrator(previous_bs ? GAIN_VBE_AFTER_VBE : GAIN_VBE_AFTER_DVBE, at_c);
        step = integrator(OFFSET, at_c) - gain * TRANSFER_VBE * vbe_now;
      end else begin
        gain = integrator(previous_bs ? GAIN_DVBE_AFTER_VBE : GAIN_DVBE_AFTER_DVBE, at_c);
        step = integrator(OFFSET, at_c) + gain * TRANSFER_DVBE * dvbe_now;
      end
      held = held + integrator(EPS, at_c) * held + step;
      previous_bs = bs;
    end
  end

  // comparator
  always @(posedge strobe)
    cmp <= ((^{trim, previous_bs}) === 1'bx) ? 1'bx : (held > 0.0);

endmodule
