//=============================================================================
// arivec_table.svh  First-quadrant steering words
//=============================================================================
// Written by scripts/gen_table.py from arivec/table.py, so edit those instead.

// {|I|, |Q|} nearest to 31 x (cos, sin) of j x 5.625 deg
function automatic logic [9:0] arivec_table_entry(input logic [3:0] j);
  case (j)
    4'd0 : arivec_table_entry = {5'd31, 5'd0 };  //   0.000 deg, error +0.000 deg, |v| 31.000
    4'd1 : arivec_table_entry = {5'd31, 5'd3 };  //   5.625 deg, error -0.097 deg, |v| 31.145
    4'd2 : arivec_table_entry = {5'd30, 5'd6 };  //  11.250 deg, error +0.060 deg, |v| 30.594
    4'd3 : arivec_table_entry = {5'd30, 5'd9 };  //  16.875 deg, error -0.176 deg, |v| 31.321
    4'd4 : arivec_table_entry = {5'd29, 5'd12};  //  22.500 deg, error -0.021 deg, |v| 31.385
    4'd5 : arivec_table_entry = {5'd27, 5'd15};  //  28.125 deg, error +0.930 deg, |v| 30.887
    4'd6 : arivec_table_entry = {5'd26, 5'd17};  //  33.750 deg, error -0.571 deg, |v| 31.064
    4'd7 : arivec_table_entry = {5'd24, 5'd20};  //  39.375 deg, error +0.431 deg, |v| 31.241
    4'd8 : arivec_table_entry = {5'd22, 5'd22};  //  45.000 deg, error +0.000 deg, |v| 31.113
    4'd9 : arivec_table_entry = {5'd20, 5'd24};  //  50.625 deg, error -0.431 deg, |v| 31.241
    4'd10: arivec_table_entry = {5'd17, 5'd26};  //  56.250 deg, error +0.571 deg, |v| 31.064
    4'd11: arivec_table_entry = {5'd15, 5'd27};  //  61.875 deg, error -0.930 deg, |v| 30.887
    4'd12: arivec_table_entry = {5'd12, 5'd29};  //  67.500 deg, error +0.021 deg, |v| 31.385
    4'd13: arivec_table_entry = {5'd9 , 5'd30};  //  73.125 deg, error +0.176 deg, |v| 31.321
    4'd14: arivec_table_entry = {5'd6 , 5'd30};  //  78.750 deg, error -0.060 deg, |v| 30.594
    4'd15: arivec_table_entry = {5'd3 , 5'd31};  //  84.375 deg, error +0.097 deg, |v| 31.145
  endcase
endfunction
