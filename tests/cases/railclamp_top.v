// ----------------------------------------------------------------------------
// railclamp_top.v  one clamp in each mode on shared rails
// ----------------------------------------------------------------------------

module railclamp_top (
    inout wire vdd,
    inout wire vss
);
    railclamp fast (.VDD(vdd), .VSS(vss), .MODE(vdd));
    railclamp standard (.VDD(vdd), .VSS(vss), .MODE(vss));
endmodule
