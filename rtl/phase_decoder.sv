// Phase-state decoder with a strobe register that drives the two current DACs.
module phase_decoder (
    input  logic [5:0] STATE,
    input  logic       STROBE,
    input  logic       RST_N,
    output logic       I_SIGN,
    output logic [4:0] I_MAG,
    output logic       Q_SIGN,
    output logic [4:0] Q_MAG
);

    // FIRST QUADRANT
    // round(31 cos(step x 5.625 deg)) for steps 0 to 16. The sine of step j is the entry for 16 - j.
    function automatic logic [4:0] magnitude(input logic [4:0] step);
        case (step)
            5'd0:    magnitude = 5'd31;
            5'd1:    magnitude = 5'd31;
            5'd2:    magnitude = 5'd30;
            5'd3:    magnitude = 5'd30;
            5'd4:    magnitude = 5'd29;
            5'd5:    magnitude = 5'd27;
            5'd6:    magnitude = 5'd26;
            5'd7:    magnitude = 5'd24;
            5'd8:    magnitude = 5'd22;
            5'd9:    magnitude = 5'd20;
            5'd10:   magnitude = 5'd17;
            5'd11:   magnitude = 5'd15;
            5'd12:   magnitude = 5'd12;
            5'd13:   magnitude = 5'd9;
            5'd14:   magnitude = 5'd6;
            5'd15:   magnitude = 5'd3;
            default: magnitude = 5'd0;
        endcase
    endfunction

    logic [1:0] quadrant;
    logic [3:0] step;
    logic [4:0] cosine, sine;
    logic [4:0] i_magnitude, q_magnitude;
    logic       i_negative, q_negative;

    assign quadrant = STATE[5:4];
    assign step     = STATE[3:0];
    assign cosine   = magnitude({1'b0, step});
    assign sine     = magnitude(5'd16 - {1'b0, step});

    // QUADRANT FOLDING
    assign i_magnitude = quadrant[0] ? sine : cosine;
    assign q_magnitude = quadrant[0] ? cosine : sine;

    always_comb begin
        case (quadrant)
            2'd0:    {i_negative, q_negative} = 2'b00;
            2'd1:    {i_negative, q_negative} = 2'b10;
            2'd2:    {i_negative, q_negative} = 2'b11;
            default: {i_negative, q_negative} = 2'b01;
        endcase
    end

    // STROBE REGISTER
    // A zero magnitude on an axis keeps its sign clear, as the code table does.
    always_ff @(posedge STROBE or negedge RST_N) begin
        if (!RST_N) begin
            I_SIGN <= 1'b0;
            I_MAG  <= 5'd31;
            Q_SIGN <= 1'b0;
            Q_MAG  <= 5'd0;
        end else begin
            I_SIGN <= i_negative && i_magnitude != 5'd0;
            I_MAG  <= i_magnitude;
            Q_SIGN <= q_negative && q_magnitude != 5'd0;
            Q_MAG  <= q_magnitude;
        end
    end

endmodule
