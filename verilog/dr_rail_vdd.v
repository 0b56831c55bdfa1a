// dr_rail_vdd: vdd supply pad slice; its bond pad is the vdd rail, and it has no logic
`timescale 1ns / 1ps

module dr_rail_vdd (iovdd, iovss, vdd, vss);
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
endmodule
