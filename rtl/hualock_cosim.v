// Hualock logic for d_cosim

`timescale 1ns/1ps

// ngspice reorders the ports of a Verilated model, so the logic is reached
// through one input vector and one output vector. The bracketed lists of an
// adut line map most significant bit first, so list the nets in the order of
// the table, from the top bit down.
//
//   bit    input            bit    output
//   i[15]  fb               o[17]  step[1]
//   i[14]  ref              o[16]  step[0]
//   i[13]  rst_n            o[15]  hold
//   i[12]  early            o[14]  preset
//   i[11]  late             o[13]  lock
//   i[10]  miss             o[12]  ref_lost
//   i[9]   mode[1]          o[11]  band[2]
//   i[8]   mode[0]          o[10]  band[1]
//   i[7]   band_preset[2]   o[9]   band[0]
//   i[6]   band_preset[1]   o[8]   code[4]
//   i[5]   band_preset[0]   o[7]   code[3]
//   i[4]   code_preset[4]   o[6]   code[2]
//   i[3]   code_preset[3]   o[5]   code[1]
//   i[2]   code_preset[2]   o[4]   code[0]
//   i[1]   code_preset[1]   o[3]   d_sign
//   i[0]   code_preset[0]   o[2]   d_mag[2]
//                           o[1]   d_mag[1]
//                           o[0]   d_mag[0]

module hualock_cosim (
  input  [15:0] i,
  output [17:0] o
);

  hualock_logic logic_core (
    .fb          (i[15]),
    .\ref        (i[14]),
    .rst_n       (i[13]),
    .early       (i[12]),
    .late        (i[11]),
    .miss        (i[10]),
    .mode        (i[9:8]),
    .band_preset (i[7:5]),
    .code_preset (i[4:0]),
    .step        (o[17:16]),
    .hold        (o[15]),
    .preset      (o[14]),
    .lock        (o[13]),
    .ref_lost    (o[12]),
    .band        (o[11:9]),
    .code        (o[8:4]),
    .d_sign      (o[3]),
    .d_mag       (o[2:0])
  );

endmodule
