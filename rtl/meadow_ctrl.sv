// ==========================================================================
// meadow_ctrl.sv   conversion sequencing and wake-up
// ==========================================================================

`timescale 1ns / 1ps

module meadow_ctrl #(
    parameter int N_WAKE   = 15,
    parameter int N_FREEZE = 7,
    parameter int N_FAST   = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [13:0] coarse,
    input  logic [30:0] fine,
    output logic [7:0]  d,
    output logic        dv,
    output logic        pd_analog,
    output logic        lock_run,
    output logic        lock_fine
);

    // The lock must reach its fine step before DV rises.
    if (N_FREEZE < 1 || N_FAST < 0 || N_FREEZE + N_FAST >= N_WAKE)
        $error("meadow_ctrl: need N_FREEZE >= 1, N_FAST >= 0 and N_FREEZE + N_FAST < N_WAKE");

    // Ones are counted rather than the thermometer edge decoded, so a bubble
    // costs one code at most.
    function automatic logic [3:0] coarse_ones(input logic [13:0] bits);
        coarse_ones = '0;
        for (int i = 0; i < 14; i++)
            coarse_ones = coarse_ones + 4'(bits[i]);
    endfunction

    function automatic logic [4:0] fine_ones(input logic [30:0] bits);
        fine_ones = '0;
        for (int i = 0; i < 31; i++)
            fine_ones = fine_ones + 5'(bits[i]);
    endfunction

    // ----------------------------------------------------------------------
    // Capture and correction
    // ----------------------------------------------------------------------

    // Coarse latches decide after the sampling fall and hold through the
    // next rise, where the fine comparators fire, so the two halves of one
    // conversion are captured on opposite edges.
    logic [3:0] coarse_count;
    logic [7:0] code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            coarse_count <= '0;
        else
            coarse_count <= coarse_ones(coarse);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= '0;
            d    <= '0;
        end else begin
            code <= {coarse_count, 4'b0000} + 8'(fine_ones(fine));
            d    <= code;
        end

    // ----------------------------------------------------------------------
    // Power-down and wake
    // ----------------------------------------------------------------------

    // The analog blocks follow the pin with no register, so the release
    // does not wait for a clock that may be stopped.
    assign pd_analog = pd;

    // PD clears the wake state asynchronously, so DV falls even with CLK
    // stopped or for a pulse between edges. Only the release is synchronised.
    logic       wake_clear_n;
    logic [1:0] release_sync;
    logic [$clog2(N_WAKE+1)-1:0] wake_count;

    assign wake_clear_n = rst_n & ~pd;

    always_ff @(negedge clk or negedge wake_clear_n)
        if (!wake_clear_n) begin
            release_sync <= '0;
            wake_count   <= '0;
            dv           <= 1'b0;
            lock_run     <= 1'b0;
            lock_fine    <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (release_sync[1] && wake_count != N_WAKE)
                wake_count <= wake_count + 1'b1;
            dv <= release_sync[1] && wake_count >= N_WAKE - 1;

            // Like DV, the lock controls rise at the fall that brings the
            // count to their threshold, and hold through the tracking phase
            // that follows.
            lock_run  <= release_sync[1] && wake_count >= N_FREEZE - 1;
            lock_fine <= release_sync[1] && wake_count >= N_FREEZE + N_FAST - 1;
        end

endmodule
