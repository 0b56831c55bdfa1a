// dr_input_3v3: 3.3 V input-only pad slice; p2c follows pad
`timescale 1ns / 1ps

module dr_input_3v3 (pad, p2c, iovdd, iovss, vdd, vss);
    input pad;
    output p2c;
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;

    assign p2c = pad;
endmodule
