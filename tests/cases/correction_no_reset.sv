// ----------------------------------------------------------------------------
// correction_no_reset.sv  correction logic, stage6_delay out of reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Latency: the word of the sample taken at the P1E fall of cycle n (which
// starts at clkd rise n) is held on dout from clkd rise n+5 until rise n+6.

module clockpipe_correction (
    input  logic       clkd,
    input  logic       rst_n,
    input  logic [5:0] h,
    input  logic [5:0] l,
    input  logic [2:0] f,
    output logic [7:0] dout
);

    // capture
    // Odd stages and the flash change just after P1E falls, so they are taken
    // on the rising edge. Even stages change just before clkd rises, so they
    // are taken on the falling edge, half a cycle into their window.
    logic [2:0][1:0] odd_capture;     // stages 1, 3, 5
    logic [2:0][1:0] even_capture;    // stages 2, 4, 6
    logic [2:0] flash_capture;

    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) begin
            odd_capture   <= '0;
            flash_capture <= '0;
        end else begin
            for (int i = 0; i < 3; i++) odd_capture[i] <= {h[2*i], l[2*i]};
            flash_capture <= f;
        end
    end

    always_ff @(negedge clkd or negedge rst_n) begin
        if (!rst_n) begin
            even_capture <= '0;
        end else begin
            for (int i = 0; i < 3; i++) even_capture[i] <= {h[2*i+1], l[2*i+1]};
        end
    end

    // alignment
    // Every stage code leaves its line on the rising edge that captures the
    // flash bits of the same sample.
    logic [2:0][1:0] stage1_delay;
    logic [2:0][1:0] stage2_delay;
    logic [1:0][1:0] stage3_delay;
    logic [1:0][1:0] stage4_delay;
    logic [1:0] stage5_delay;
    logic [1:0] stage6_delay;

    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) begin
            stage1_delay <= '0;
            stage2_delay <= '0;
            stage3_delay <= '0;
            stage4_delay <= '0;
            stage5_delay <= '0;
        end else begin
            stage1_delay[0] <= odd_capture[0];
            stage1_delay[1] <= stage1_delay[0];
            stage1_delay[2] <= stage1_delay[1];

            stage2_delay[0] <= even_capture[0];
            stage2_delay[1] <= stage2_delay[0];
            stage2_delay[2] <= stage2_delay[1];

            stage3_delay[0] <= odd_capture[1];
            stage3_delay[1] <= stage3_delay[0];

            stage4_delay[0] <= even_capture[1];
            stage4_delay[1] <= stage4_delay[0];

            stage5_delay    <= odd_capture[2];

            stage6_delay    <= even_capture[2];
        end
    end

    // stage and flash codes
    logic [1:0] code1, code2, code3, code4, code5, code6, flash_code;
    logic [7:0] word;

    assign code1      = stage1_delay[2][1] + stage1_delay[2][0];
    assign code2      = stage2_delay[2][1] + stage2_delay[2][0];
    assign code3      = stage3_delay[1][1] + stage3_delay[1][0];
    assign code4      = stage4_delay[1][1] + stage4_delay[1][0];
    assign code5      = stage5_delay[1]    + stage5_delay[0];
    assign code6      = stage6_delay[1]    + stage6_delay[0];
    assign flash_code = flash_capture[2] + flash_capture[1] + flash_capture[0];

    // correction adder, 0 to 255 with no carry out
    assign word = {code1, 6'd0}
                + {1'b0, code2, 5'd0}
                + {2'b0, code3, 4'd0}
                + {3'b0, code4, 3'd0}
                + {4'b0, code5, 2'd0}
                + {5'b0, code6, 1'b0}
                + {6'b0, flash_code};

    // output register
    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else        dout <= word;
    end

endmodule
