// pga, a fully differential programmable-gain amplifier, as a black box for the digital views
// ena is active high: 1 enables the amplifier and 0 turns every bias current off
// range 1 selects the 12 dB range and 0 the 0 dB range
(* blackbox *)
module pga (
    input  wire vinp,
    input  wire vinn,
    output wire voutp,
    output wire voutn,
    input  wire vcm,
    input  wire iref,
    input  wire range,
    input  wire ena
`ifdef USE_POWER_PINS
    ,
    inout  wire vdd,
    inout  wire vss
`endif
);
endmodule
