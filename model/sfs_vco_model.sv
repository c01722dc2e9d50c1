// Oscillator frequency against vtune in every band, from the vco bench's table.
`timescale 1ns/1fs

module sfs_vco_model (
  input  logic       en,
  input  logic [2:0] band,
  input  real        vtune,
  output real        freq_ghz       // 0 while stopped
);

  localparam int  BANDS  = 8;
  localparam int  POINTS = 22;
  localparam real V_FIRST = 0.5;
  localparam real V_STEP  = 0.1;
  localparam real V_MID   = 1.55;

  // F(VTUNE) TABLE IN GHZ
  // vco bench at tt on the schematic (signoff sim signoff/subfracsyn.toml vco --corner tt at
  // 34caddd, its vco_table.csv): 2.9912 to 3.3951 GHz over all bands, least overlap 48.4%
  real table_ghz [0:BANDS*POINTS-1] = '{
    // band 0
    3.299557, 3.302772, 3.307193, 3.312029, 3.316386, 3.321218,
    3.326045, 3.330779, 3.336016, 3.340013, 3.345008, 3.349427,
    3.353628, 3.359525, 3.364156, 3.368133, 3.372860, 3.378758,
    3.383510, 3.387390, 3.391592, 3.395114,
    // band 1
    3.251434, 3.255422, 3.259256, 3.263741, 3.268147, 3.272578,
    3.277017, 3.282189, 3.287088, 3.291036, 3.295931, 3.299755,
    3.303736, 3.308617, 3.313324, 3.317753, 3.323191, 3.328325,
    3.332814, 3.337082, 3.340987, 3.344694,
    // band 2
    3.204651, 3.208564, 3.212806, 3.217197, 3.221172, 3.225467,
    3.229700, 3.234590, 3.239008, 3.243246, 3.247877, 3.251697,
    3.256655, 3.260779, 3.265309, 3.269601, 3.274484, 3.279125,
    3.284079, 3.288332, 3.291896, 3.295576,
    // band 3
    3.159421, 3.162953, 3.167221, 3.171462, 3.175528, 3.179254,
    3.183596, 3.188523, 3.193156, 3.197128, 3.201066, 3.205281,
    3.209758, 3.214054, 3.218469, 3.222567, 3.227225, 3.231543,
    3.236782, 3.240600, 3.244404, 3.247813,
    // band 4
    3.115541, 3.118945, 3.122528, 3.127094, 3.130971, 3.135022,
    3.138949, 3.143264, 3.148221, 3.152028, 3.156058, 3.159976,
    3.164136, 3.168441, 3.172822, 3.176918, 3.181029, 3.185687,
    3.190469, 3.194638, 3.197887, 3.201044,
    // band 5
    3.072937, 3.075928, 3.079864, 3.084076, 3.087949, 3.091759,
    3.095626, 3.099992, 3.104174, 3.108524, 3.112585, 3.115943,
    3.120077, 3.124118, 3.128427, 3.132515, 3.136392, 3.140919,
    3.145471, 3.149776, 3.153309, 3.156451,
    // band 6
    3.031600, 3.034465, 3.038119, 3.042107, 3.046042, 3.049712,
    3.053495, 3.057569, 3.061913, 3.066107, 3.069957, 3.073517,
    3.077134, 3.080924, 3.085214, 3.089281, 3.093356, 3.097386,
    3.102010, 3.106114, 3.109912, 3.113085,
    // band 7
    2.991210, 2.993939, 2.997700, 3.001470, 3.005172, 3.008903,
    3.012436, 3.016278, 3.020656, 3.024793, 3.028614, 3.032147,
    3.035465, 3.039332, 3.043309, 3.047394, 3.051283, 3.055352,
    3.059620, 3.063689, 3.067289, 3.070648
  };

  // TEST CONTROLS
  // A bench moves or scales every band here to build a calibration that can't succeed.
  real shift_ghz  = 0.0;
  real gain_scale = 1.0;            // slope about vt_mid

  // Linear between points and carried on past both ends with the end segments.
  function automatic real curve(input int code, input real volts);
    real position;
    int  index;
    position = (volts - V_FIRST) / V_STEP;
    index = $rtoi($floor(position));
    if (index < 0) index = 0;
    if (index > POINTS - 2) index = POINTS - 2;
    return table_ghz[code*POINTS + index]
         + (position - index) * (table_ghz[code*POINTS + index + 1] - table_ghz[code*POINTS + index]);
  endfunction

  function automatic real frequency(input int code, input real volts);
    return curve(code, V_MID) + gain_scale * (curve(code, volts) - curve(code, V_MID)) + shift_ghz;
  endfunction

  initial freq_ghz = 0.0;

  always @(en or band or vtune or shift_ghz or gain_scale)
    if (en === 1'b1 && !$isunknown(band)) freq_ghz = frequency(band, vtune);
    else                                  freq_ghz = 0.0;

endmodule
