// dr_input_3v3: 3.3 V input-only pad slice; p2c follows pad
`timescale 1ns / 1ps

module dr_input_3v3 (pad, p2c, iovdd, iovss, vdd, vss);
    input pad;
    output p2c;
    inout iovdd;
    inout iovss;
    inout vdd;
    inout vss;

    buf (p2c, pad);

    specify
        // typical Liberty at 0.2 ns slew and 0.03 pF, replaced by SDF annotation
        specparam rise_delay = 0.665, fall_delay = 0.742;
        (pad => p2c) = (rise_delay, fall_delay);
    endspecify
endmodule
