module sta_fall_launch (clk, d_a, d_b, y);
    input clk, d_a, d_b;
    output y;
    wire a, b, clk_n;

    sky130_fd_sc_hd__dfrtn_1 launch_a (.CLK_N(clk), .D(d_a), .RESET_B(1'b1), .Q(a));
    sky130_fd_sc_hd__clkinv_1 clock_inverter (.A(clk), .Y(clk_n));
    sky130_fd_sc_hd__dfxtp_1 launch_b (.CLK(clk_n), .D(d_b), .Q(b));
    dom_stand_in u1 (.CLK(clk), .A(a), .B(b), .Y(y));
endmodule
