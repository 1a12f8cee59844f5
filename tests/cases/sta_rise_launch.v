module sta_rise_launch (clk, d_a, d_b, y);
    input clk, d_a, d_b;
    output y;
    wire a, b;

    sky130_fd_sc_hd__dfxtp_1 launch_a (.CLK(clk), .D(d_a), .Q(a));
    sky130_fd_sc_hd__dfxtp_1 launch_b (.CLK(clk), .D(d_b), .Q(b));
    dom_stand_in u1 (.CLK(clk), .A(a), .B(b), .Y(y));
endmodule
