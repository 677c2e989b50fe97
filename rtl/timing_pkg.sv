// Conversion timing of a siecol column, in falling clock edges from the one that samples start.
// Typed out by timing/timing.py from timing/timing.toml; edit those, not this file.
`timescale 1ns / 1ps

package siecol_timing;

    localparam int AUTOZERO      = 64;    // analog CDS: az falls
    localparam int STEP          = 128;    // analog CDS: ramp step
    localparam int RAMP_CYCLES   = 2112;    // analog CDS: step to end
    localparam int ARM           = 2;    // step to the first decision the lock accepts
    localparam int DCDS_AUTOZERO = 64;    // digital CDS: az falls
    localparam int RESET_STEP    = 128;    // digital CDS: reset ramp step
    localparam int RESET_CYCLES  = 128;    // digital CDS: reset ramp length
    localparam int SIGNAL_STEP   = 320;    // digital CDS: signal ramp step
    localparam int SIGNAL_CYCLES = 2112;    // digital CDS: signal ramp length
    localparam int COUNTER_BITS  = 12;    // column counter width

endpackage
