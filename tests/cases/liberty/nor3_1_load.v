// one nor3_1 of the kit library driving the port Y, for the Liberty writer's limit tests
module nor3_1_load (A, B, C, Y);
    input A;
    input B;
    input C;
    output Y;

    sky130_fd_sc_hd__nor3_1 gate (.A(A), .B(B), .C(C), .Y(Y));
endmodule
