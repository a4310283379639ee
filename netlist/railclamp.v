// ----------------------------------------------------------------------------
// railclamp.v  blackbox of the rail clamp for a digital top level
// ----------------------------------------------------------------------------

// The clamp has no logic. MODE is tied, to VDD for fast mode or left open or
// tied to VSS for standard mode, and is never driven by logic.
(* blackbox *)
module railclamp (
    inout wire VDD,
    inout wire VSS,
    input wire MODE
);
endmodule
