// dr_rail_iovdd: iovdd supply pad slice; its bond pad is the iovdd rail, and it has no logic
`timescale 1ns / 1ps

module dr_rail_iovdd (iovdd, iovss, vdd, vss);
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;
endmodule
