// ==========================================================================
// meadow_ctrl_cosim.sv   vector-port wrapper for ngspice co-simulation
// ==========================================================================

// ivlng advances Icarus in whole units of the top module's time unit, so a
// unit of 1 ns would merge a clock edge and a comparator output that arrive
// within the same nanosecond. 1 ps keeps them in order.
`timescale 1ps / 1ps

// The Icarus bridge passes each port as one 32-bit word, so the 48 inputs
// are split in two vectors, taken in declaration order and MSB first:
// CLK is the first node of the instance's input list and F0 the last.
// The outputs follow the same rule, D7 first and LOCKFINE last
// (d[7:0], dv, pd_analog, lock_run, lock_fine).
module meadow_ctrl_cosim (
    input  logic [16:0] control,
    input  logic [30:0] fine,
    output logic [11:0] outputs
);

    meadow_ctrl core (
        .clk       (control[16]),
        .rst_n     (control[15]),
        .pd        (control[14]),
        .coarse    (control[13:0]),
        .fine      (fine),
        .d         (outputs[11:4]),
        .dv        (outputs[3]),
        .pd_analog (outputs[2]),
        .lock_run  (outputs[1]),
        .lock_fine (outputs[0])
    );

endmodule
