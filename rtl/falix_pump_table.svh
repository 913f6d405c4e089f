// FALIX pump code table
// Generated from model/codes.py by `python3 -m model codes --sv rtl/falix_pump_table.svh`. Do not edit.
// Units 6 + code: integral 14.0 (M / C4)^2.1, proportional 15.0 (M / C4)^1.2,
// M = 32, C4 the first probe's count of fb with vint at vpreset, codes 0 to 15

// Return {icpi, icpp} for the first probe's count
function automatic logic [7:0] pump_trim(input logic [7:0] count);
  if (count <= 8'd24) return {4'd15, 4'd15};
  if (count <= 8'd25) return {4'd15, 4'd14};
  if (count <= 8'd26) return {4'd15, 4'd13};
  if (count <= 8'd27) return {4'd14, 4'd12};
  if (count <= 8'd28) return {4'd13, 4'd12};
  if (count <= 8'd29) return {4'd11, 4'd11};
  if (count <= 8'd30) return {4'd10, 4'd10};
  if (count <= 8'd31) return {4'd9, 4'd10};
  if (count <= 8'd32) return {4'd8, 4'd9};
  if (count <= 8'd33) return {4'd7, 4'd8};
  if (count <= 8'd34) return {4'd6, 4'd8};
  if (count <= 8'd35) return {4'd6, 4'd7};
  if (count <= 8'd36) return {4'd5, 4'd7};
  if (count <= 8'd37) return {4'd4, 4'd7};
  if (count <= 8'd38) return {4'd4, 4'd6};
  if (count <= 8'd39) return {4'd3, 4'd6};
  if (count <= 8'd40) return {4'd3, 4'd5};
  if (count <= 8'd43) return {4'd2, 4'd5};
  if (count <= 8'd46) return {4'd1, 4'd4};
  if (count <= 8'd51) return {4'd0, 4'd3};
  if (count <= 8'd57) return {4'd0, 4'd2};
  if (count <= 8'd64) return {4'd0, 4'd1};
  return {4'd0, 4'd0};
endfunction
