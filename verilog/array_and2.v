// array_and2, written by tile/tile.tcl from array_and2.place.

`timescale 1ns / 1ps

module array_and2 (A_0_0, B_0_0, CLK_0_0, A_0_1, B_0_1, CLK_0_1, A_0_2, B_0_2, CLK_0_2, A_1_0, B_1_0, CLK_1_0, A_1_1, B_1_1, CLK_1_1, A_1_2, B_1_2, CLK_1_2, Y_0_0, Y_0_1, Y_0_2, Y_1_0, Y_1_1, Y_1_2);
    input A_0_0, B_0_0, CLK_0_0, A_0_1, B_0_1, CLK_0_1, A_0_2, B_0_2, CLK_0_2, A_1_0, B_1_0, CLK_1_0, A_1_1, B_1_1, CLK_1_1, A_1_2, B_1_2, CLK_1_2;
    output Y_0_0, Y_0_1, Y_0_2, Y_1_0, Y_1_1, Y_1_2;

    assign Y_0_0 = CLK_0_0 & A_0_0 & B_0_0;
    assign Y_0_1 = CLK_0_1 & A_0_1 & B_0_1;
    assign Y_0_2 = CLK_0_2 & A_0_2 & B_0_2;
    assign Y_1_0 = CLK_1_0 & A_1_0 & B_1_0;
    assign Y_1_1 = CLK_1_1 & A_1_1 & B_1_1;
    assign Y_1_2 = CLK_1_2 & A_1_2 & B_1_2;
endmodule
