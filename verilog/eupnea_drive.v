// Eupnea-drive ADC driver macro, blackbox for placing its LEF and GDS

(* blackbox *)
module eupnea_drive (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vddo,
    inout  vss,
`endif
    input  inp,
    input  inm,
    output outp,
    output outm,
    input  vocm,
    input  ibias,
    input  pd,
    input  lp
);
endmodule
