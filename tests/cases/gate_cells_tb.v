`timescale 1ns / 1ps

module gate_cells_tb;

    reg clock = 1'b0, data = 1'b0, reset_n = 1'b1;
    wire q, q_n;

    test_dfrbpq_1 register (.Q(q), .CLK(clock), .D(data), .RESET_B(reset_n));
    test_inv_1 inverter (.Y(q_n), .A(q));

    task edge_with(input value);
        begin
            data = value;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            #1 $display("q %b q_n %b", q, q_n);
        end
    endtask

    initial begin
        #1 reset_n = 1'b0;
        #1 $display("q %b q_n %b", q, q_n);
        reset_n = 1'b1;
        edge_with(1'b1);
        edge_with(1'b0);
        edge_with(1'b1);
        #1 reset_n = 1'b0;
        #1 $display("q %b q_n %b", q, q_n);
        $finish;
    end

endmodule
