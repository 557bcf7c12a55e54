`timescale 1ns / 1fs

module stave_reference_model (
    output logic source,
    output logic reference
);

  // the stimulus: a change during the run moves the edges from the next but one
  real    reference_hz = 40e6;
  real    start_phase_s = 0.0;
  real    phase_step_s = 0.0;
  longint phase_step_cycle = 0;
  real    frequency_step_ppm = 0.0;
  longint frequency_step_cycle = 0;
  real    modulation_s = 0.0;
  real    modulation_hz = 0.0;
  real    delay_s = 0.0;
  bit     started = 1'b0;

  // Per-edge offsets of the rising edges, counted from 1 as the edges are.
  // The table is not cleared in an initial block, because the stimulus
  // reader fills it at time zero too. A real starts at 0.0.
  localparam int OFFSETS_MAX = 8192;
  real    edge_offset_s [1:OFFSETS_MAX];

  // the last rising edge of the source
  longint edge_number = 0;

  localparam real PI = 3.14159265358979323846;

  initial begin
    source = 1'b0;
    reference = 1'b0;
  end

  // rising edge n of the source, counted from 1
  function automatic real rise_s(input longint n);
    real period_s, stepped_s, nominal_s, time_s;
    longint first;
    period_s = 1.0 / reference_hz;
    stepped_s = period_s / (1.0 + frequency_step_ppm * 1e-6);
    first = frequency_step_cycle > 1 ? frequency_step_cycle : 1;
    nominal_s = start_phase_s + (n - 1) * period_s;
    time_s = nominal_s;
    if (frequency_step_ppm != 0.0 && n >= first)
      time_s = start_phase_s + (first - 1) * period_s + (n - first) * stepped_s;
    if (n >= phase_step_cycle) time_s += phase_step_s;
    if (n >= 1 && n <= OFFSETS_MAX) time_s += edge_offset_s[n];
    if (modulation_s != 0.0) time_s += modulation_s * $sin(2.0 * PI * modulation_hz * nominal_s);
    return time_s;
  endfunction

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real delay_ns(input real time_s);
    return time_s > now_s() ? (time_s - now_s()) * 1e9 : 0.0;
  endfunction

  // the falling edge lies halfway between two rising edges
  always @(posedge started) begin : run
    real this_s, next_s;
    longint n;
    n = 1;
    this_s = rise_s(1);
    forever begin
      next_s = rise_s(n + 1);
      #(delay_ns(this_s));
      source = 1'b1;
      edge_number = n;
      reference <= #(delay_s * 1e9) 1'b1;
      #(delay_ns(0.5 * (this_s + next_s)));
      source = 1'b0;
      reference <= #(delay_s * 1e9) 1'b0;
      n++;
      this_s = next_s;
    end
  end

endmodule
