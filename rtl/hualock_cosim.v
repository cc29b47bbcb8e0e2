// Hualock logic for d_cosim

`timescale 1ns/1ps

// ngspice reorders the ports of a Verilated model, so the core is reached
// through one input vector and one output vector. The bracketed lists of an
// adut line map most significant bit first, so list the nets in the order of
// the table, from the top bit down. The registers are static inputs here, with
// the default rule table and phase step, and mode 3 powers down.
//
//   bit    input            bit    output
//                           o[22]  pfd_clear
//   i[20]  fb               o[21]  bias_en
//   i[19]  ref              o[20]  divider[3] (p2)
//   i[18]  ckosc            o[19]  divider[2] (p1)
//   i[17]  rst_n            o[18]  divider[1] (p0)
//   i[16]  early            o[17]  divider[0] (ext)
//   i[15]  late             o[16]  step[1]
//   i[14]  miss             o[15]  step[0]
//   i[13]  mode[1]          o[14]  hold
//   i[12]  mode[0]          o[13]  test
//   i[11]  nsel[1]          o[12]  preset
//   i[10]  nsel[0]          o[11]  lock
//   i[9]   band_override    o[10]  ref_lost
//   i[8]   band_value[2]    o[9]   cal_done
//   i[7]   band_value[1]    o[8]   cal_fail
//   i[6]   band_value[0]    o[7]   band[2]
//   i[5]   trim_override    o[6]   band[1]
//   i[4]   code_value[4]    o[5]   band[0]
//   i[3]   code_value[3]    o[4]   code[4]
//   i[2]   code_value[2]    o[3]   code[3]
//   i[1]   code_value[1]    o[2]   code[2]
//   i[0]   code_value[0]    o[1]   code[1]
//                           o[0]   code[0]

module hualock_cosim (
  input  [20:0] i,
  output [22:0] o
);

  wire       power_down;
  /* verilator lint_off UNUSEDSIGNAL */
  wire       fb_reset_n;
  wire       d_sign;
  wire [2:0] d_mag;
  wire [7:0] trim_difference;
  /* verilator lint_on UNUSEDSIGNAL */

  assign power_down = i[13] & i[12];
  assign o[21]      = !power_down;

  hualock_core core (
    .fb              (i[20]),
    .ckosc           (i[18]),
    .\ref            (i[19]),
    .rst_n           (i[17]),
    .power_down      (power_down),
    .config_ready    (1'b1),
    .early           (i[16]),
    .late            (i[15]),
    .miss            (i[14]),
    .mode            (i[13:12]),
    .nsel            (i[11:10]),
    .band_override   (i[9]),
    .band_value      (i[8:6]),
    .trim_override   (i[5]),
    .code_value      (i[4:0]),
    .rules           (32'hFFF8_FFF8),
    .phase_step      (2'd3),
    .restart_toggle  (1'b0),
    .fb_reset_n      (fb_reset_n),
    .divider         (o[20:17]),
    .step            (o[16:15]),
    .hold            (o[14]),
    .pfd_clear       (o[22]),
    .test            (o[13]),
    .preset          (o[12]),
    .lock            (o[11]),
    .ref_lost        (o[10]),
    .cal_done        (o[9]),
    .cal_fail        (o[8]),
    .band            (o[7:5]),
    .code            (o[4:0]),
    .d_sign          (d_sign),
    .d_mag           (d_mag),
    .trim_difference (trim_difference)
  );

endmodule
