// Cerap power entry, port stub for the tag's RTL

// The macro is analog. This stub gives its ports and directions only, so the tag's RTL can
// instantiate it and lint it. LA, LB, VRECT, VCORE and VSS are supply and coil nets.
(* blackbox *)
module cerap (
    inout  wire LA,
    inout  wire LB,
    inout  wire VRECT,
    inout  wire VCORE,
    input  wire VREF,
    input  wire REF_OK,
    output wire POR_N,
    input  wire TRIM0,
    input  wire TRIM1,
    input  wire TRIM2,
    input  wire TRIM3,
    input  wire TRIM4,
    input  wire TEST,
    inout  wire VSS
);
endmodule
