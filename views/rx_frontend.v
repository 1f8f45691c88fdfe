// rx_frontend macro view

// The ports only, in the order of the SPICE top (spice/rx_frontend.spice);
// in, outp, outn and iref are analog.
(* blackbox *)
module rx_frontend (
    input  wire in,     // photodiode input (analog)
    output wire outp,   // differential output, positive
    output wire outn,   // differential output, negative
    input  wire iref,   // 20 uA reference current, sunk into the macro
    input  wire m0,     // offset trim magnitude, LSB
    input  wire m1,
    input  wire m2,
    input  wire m3,
    input  wire m4,     // offset trim magnitude, MSB
    input  wire s,      // offset trim sign
    input  wire pd,     // power-down, high = off
    inout  wire vdd,
    inout  wire vss
);
endmodule
