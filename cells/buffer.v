`default_nettype none

(* blackbox *)
module buffer (
`ifdef USE_POWER_PINS
    inout  VDD,
    inout  VSS,
`endif
    input  INP,
    input  INN,
    output OUT,
    input  RANGE,
    input  EN
);
endmodule

`default_nettype wire
