// Mastif conversion controller.
// A latch-based clock gate passes clk only while en is high, and the phase generator turns the gated
// clock into p1, which clocks everything here: state moves on the rising edge of p1, after the
// integrator's output has been strobed and p2 has opened, and bs is taken on its falling edge, before
// p2 starts. Each conversion is one reset cycle and 4096 integrating cycles, the first of which
// integrates dVBE. The DEM pointer steps only after a dVBE cycle and the VBE capacitor index only
// after a VBE cycle, so both rotations run whatever pattern the bitstream takes.

`timescale 1ns / 1ps

module mastif_ctrl #(
    parameter int unsigned CYCLES = 4096
) (
    input  logic        clk,
    input  logic        en,
    input  logic        bias_ok,
    input  logic        cmp,
    input  logic        p1,
    output logic        gck,
    output logic        bias_en,
    output logic        int_rst,
    output logic        bs,
    output logic [5:0]  sel,
    output logic        swap,
    output logic [15:0] vsel,
    output logic [12:0] count,
    output logic        ready
);

  logic        int_rst_q, bs_q, swap_q;
  logic [5:0]  sel_q;
  logic [15:0] vsel_q;
  logic [1:0]  sync;
  logic        rst_n;
  logic [3:0]  wake;
  logic        awake;
  logic [12:0] cycle;
  logic [12:0] ones;
  logic [2:0]  pointer;

  // clock gate at the clock input
  // en is asynchronous to clk. The gate's latch can cut the gck pulse in which en changes short,
  // which is harmless because en low holds every register in reset at once, and en high releases
  // the reset only through bias_ok and the two-stage synchroniser on p1 below.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(en),
      .GCLK(gck)
  );

  // the bias power-down gates are a long wire away
  sky130_fd_sc_hd__buf_2 bias_enable_buffer (
      .A(en),
      .X(bias_en)
  );

  // p1 comes from the analog phase generator with a slow edge; a kit clock buffer sharpens it
  // before it fans out to every flip-flop, to avoid hold races along the counters
  logic p1_clock;

  sky130_fd_sc_hd__clkbuf_16 p1_buffer (
      .A(p1),
      .X(p1_clock)
  );

  // reset from en and bias_ok, released on p1
  wire arst_n = en & bias_ok;

  always_ff @(posedge p1_clock or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];
  assign awake = wake[3];  // eight wake cycles

  // wake, cycle, ones and DEM state
  always_ff @(posedge p1_clock or negedge rst_n) begin
    if (!rst_n) begin
      wake    <= '0;
      cycle   <= '0;
      ones    <= '0;
      count   <= '0;
      ready   <= 1'b0;
      pointer <= '0;
      swap_q  <= 1'b0;
      int_rst_q <= 1'b1;
    end else begin
      ready <= 1'b0;

      if (!awake) begin
        wake    <= wake + 4'd1;
        cycle   <= '0;
        int_rst_q <= 1'b1;
      end else if (cycle == '0) begin
        cycle   <= 13'd1;
        ones    <= '0;
        int_rst_q <= 1'b0;
      end else begin
        if (!bs_q) begin
          pointer <= (pointer >= 3'd5) ? 3'd0 : pointer + 3'd1;
          if (pointer == 3'd5) swap_q <= ~swap_q;
        end

        if (cycle == 13'(CYCLES)) begin
          count   <= ones + 13'(bs_q);
          ready   <= 1'b1;
          cycle   <= '0;
          ones    <= '0;
          int_rst_q <= 1'b1;
        end else begin
          cycle <= cycle + 13'd1;
          ones  <= ones + 13'(bs_q);
        end
      end
    end
  end

  // bitstream, forced to dVBE in the first integrating cycle
  always_ff @(negedge p1_clock or negedge rst_n)
    if (!rst_n) bs_q <= 1'b0;
    else bs_q <= awake && (cycle > 13'd1) && cmp;

  // one-hot decodes; illegal pointer codes select unit 0
  assign sel_q = (pointer <= 3'd5) ? 6'(1 << pointer) : 6'b000001;
  assign vsel_q = 16'(1 << ones[3:0]);

  // drivers for the long wires into the analog blocks
  sky130_fd_sc_hd__buf_4 int_rst_buffer (.A(int_rst_q), .X(int_rst));
  sky130_fd_sc_hd__buf_4 bs_buffer (.A(bs_q), .X(bs));
  sky130_fd_sc_hd__buf_2 swap_buffer (.A(swap_q), .X(swap));

  for (genvar unit = 0; unit < 6; unit++) begin : sel_buffers
    sky130_fd_sc_hd__buf_2 buffer (.A(sel_q[unit]), .X(sel[unit]));
  end

  for (genvar unit = 0; unit < 16; unit++) begin : vsel_buffers
    sky130_fd_sc_hd__buf_2 buffer (.A(vsel_q[unit]), .X(vsel[unit]));
  end

endmodule
