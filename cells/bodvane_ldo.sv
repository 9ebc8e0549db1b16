// Black box of the Bodvane 1.2 V low-dropout regulator macro for a digital top level.
(* blackbox *)
module bodvane_ldo (
`ifdef USE_POWER_PINS
    inout  wire VIN,
    inout  wire GND,
`endif
    output wire VOUT,
    input  wire VREF,
    input  wire IBIAS,
    input  wire RANGE
);
endmodule
