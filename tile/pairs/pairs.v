// ============================================================================
// pairs.v : abutted cell pairs for router pin access
// ============================================================================

// Written by netlist.py from groups.tcl; edit the table and run it again.

module pairs (
    shared_a0,
    shared_a1,
    shared_a2,
    shared_a3,
    shared_b1,
    shared_b2,
    shared_b3,
    shared_clk,
    shared_d,
    shared_d_right,
    shared_en_left,
    shared_en_right,
    shared_s0,
    shared_s1,
    shared_we_left,
    shared_we_right,
    latch_same_0_left_qn,
    latch_same_0_right_q,
    latch_same_0_right_qn,
    latch_same_1_left_qn,
    latch_same_1_right_q,
    latch_same_1_right_qn,
    latch_same_2_left_qn,
    latch_same_2_right_q,
    latch_same_2_right_qn,
    latch_same_3_left_qn,
    latch_same_3_right_q,
    latch_same_3_right_qn,
    latch_same_4_left_qn,
    latch_same_4_right_q,
    latch_same_4_right_qn,
    latch_same_5_left_qn,
    latch_same_5_right_q,
    latch_same_5_right_qn,
    latch_same_6_left_qn,
    latch_same_6_right_q,
    latch_same_6_right_qn,
    latch_flipped_0_left_qn,
    latch_flipped_0_right_q,
    latch_flipped_0_right_qn,
    latch_flipped_1_left_qn,
    latch_flipped_1_right_q,
    latch_flipped_1_right_qn,
    latch_flipped_2_left_qn,
    latch_flipped_2_right_q,
    latch_flipped_2_right_qn,
    latch_flipped_3_left_qn,
    latch_flipped_3_right_q,
    latch_flipped_3_right_qn,
    latch_flipped_4_left_qn,
    latch_flipped_4_right_q,
    latch_flipped_4_right_qn,
    latch_flipped_5_left_qn,
    latch_flipped_5_right_q,
    latch_flipped_5_right_qn,
    latch_flipped_6_left_qn,
    latch_flipped_6_right_q,
    latch_flipped_6_right_qn,
    latch_facing_0_left_qn,
    latch_facing_0_right_q,
    latch_facing_0_right_qn,
    latch_facing_1_left_qn,
    latch_facing_1_right_q,
    latch_facing_1_right_qn,
    latch_facing_2_left_qn,
    latch_facing_2_right_q,
    latch_facing_2_right_qn,
    latch_facing_3_left_qn,
    latch_facing_3_right_q,
    latch_facing_3_right_qn,
    latch_facing_4_left_qn,
    latch_facing_4_right_q,
    latch_facing_4_right_qn,
    latch_facing_5_left_qn,
    latch_facing_5_right_q,
    latch_facing_5_right_qn,
    latch_facing_6_left_qn,
    latch_facing_6_right_q,
    latch_facing_6_right_qn,
    latch_away_0_left_qn,
    latch_away_0_right_q,
    latch_away_0_right_qn,
    latch_away_1_left_qn,
    latch_away_1_right_q,
    latch_away_1_right_qn,
    latch_away_2_left_qn,
    latch_away_2_right_q,
    latch_away_2_right_qn,
    latch_away_3_left_qn,
    latch_away_3_right_q,
    latch_away_3_right_qn,
    latch_away_4_left_qn,
    latch_away_4_right_q,
    latch_away_4_right_qn,
    latch_away_5_left_qn,
    latch_away_5_right_q,
    latch_away_5_right_qn,
    latch_away_6_left_qn,
    latch_away_6_right_q,
    latch_away_6_right_qn,
    latch_mux4_0_right_x,
    latch_mux4_3_right_x,
    latch_dlhq_1_middle_q,
    latch_dlhq_1_middle_qn,
    latch_dlhq_1_right_q,
    latch_dlhq_5_middle_q,
    latch_dlhq_5_middle_qn,
    latch_dlhq_5_right_q,
    latch_and2_2_middle_q,
    latch_and2_2_middle_qn,
    latch_and2_2_right_x,
    latch_and2_5_middle_q,
    latch_and2_5_middle_qn,
    latch_and2_5_right_x,
    mux_same_0_right_x,
    mux_same_1_right_x,
    mux_same_2_right_x,
    mux_same_3_right_x,
    mux_same_4_right_x,
    mux_same_5_right_x,
    mux_same_6_right_x,
    mux_flipped_0_right_x,
    mux_flipped_1_right_x,
    mux_flipped_2_right_x,
    mux_flipped_3_right_x,
    mux_flipped_4_right_x,
    mux_flipped_5_right_x,
    mux_flipped_6_right_x,
    mux_facing_0_right_x,
    mux_facing_1_right_x,
    mux_facing_2_right_x,
    mux_facing_3_right_x,
    mux_facing_4_right_x,
    mux_facing_5_right_x,
    mux_facing_6_right_x,
    mux_away_0_right_x,
    mux_away_1_right_x,
    mux_away_2_right_x,
    mux_away_3_right_x,
    mux_away_4_right_x,
    mux_away_5_right_x,
    mux_away_6_right_x,
    mux_mux4_0_right_x,
    mux_mux4_2_right_x,
    mux_dlhq_4_right_q,
    mux_dlhq_6_right_q,
    mux_and2_3_right_x,
    mux_and2_6_right_x,
    dff_same_0_left_q,
    dff_same_0_left_qn,
    dff_same_0_right_q,
    dff_same_0_right_qn,
    dff_same_1_left_q,
    dff_same_1_left_qn,
    dff_same_1_right_q,
    dff_same_1_right_qn,
    dff_same_2_left_q,
    dff_same_2_left_qn,
    dff_same_2_right_q,
    dff_same_2_right_qn,
    dff_same_3_left_q,
    dff_same_3_left_qn,
    dff_same_3_right_q,
    dff_same_3_right_qn,
    dff_same_4_left_q,
    dff_same_4_left_qn,
    dff_same_4_right_q,
    dff_same_4_right_qn,
    dff_same_5_left_q,
    dff_same_5_left_qn,
    dff_same_5_right_q,
    dff_same_5_right_qn,
    dff_same_6_left_q,
    dff_same_6_left_qn,
    dff_same_6_right_q,
    dff_same_6_right_qn,
    dff_flipped_0_left_q,
    dff_flipped_0_left_qn,
    dff_flipped_0_right_q,
    dff_flipped_0_right_qn,
    dff_flipped_1_left_q,
    dff_flipped_1_left_qn,
    dff_flipped_1_right_q,
    dff_flipped_1_right_qn,
    dff_flipped_2_left_q,
    dff_flipped_2_left_qn,
    dff_flipped_2_right_q,
    dff_flipped_2_right_qn,
    dff_flipped_3_left_q,
    dff_flipped_3_left_qn,
    dff_flipped_3_right_q,
    dff_flipped_3_right_qn,
    dff_flipped_4_left_q,
    dff_flipped_4_left_qn,
    dff_flipped_4_right_q,
    dff_flipped_4_right_qn,
    dff_flipped_5_left_q,
    dff_flipped_5_left_qn,
    dff_flipped_5_right_q,
    dff_flipped_5_right_qn,
    dff_flipped_6_left_q,
    dff_flipped_6_left_qn,
    dff_flipped_6_right_q,
    dff_flipped_6_right_qn,
    dff_facing_0_left_q,
    dff_facing_0_left_qn,
    dff_facing_0_right_q,
    dff_facing_0_right_qn,
    dff_facing_1_left_q,
    dff_facing_1_left_qn,
    dff_facing_1_right_q,
    dff_facing_1_right_qn,
    dff_facing_2_left_q,
    dff_facing_2_left_qn,
    dff_facing_2_right_q,
    dff_facing_2_right_qn,
    dff_facing_3_left_q,
    dff_facing_3_left_qn,
    dff_facing_3_right_q,
    dff_facing_3_right_qn,
    dff_facing_4_left_q,
    dff_facing_4_left_qn,
    dff_facing_4_right_q,
    dff_facing_4_right_qn,
    dff_facing_5_left_q,
    dff_facing_5_left_qn,
    dff_facing_5_right_q,
    dff_facing_5_right_qn,
    dff_facing_6_left_q,
    dff_facing_6_left_qn,
    dff_facing_6_right_q,
    dff_facing_6_right_qn,
    dff_away_0_left_q,
    dff_away_0_left_qn,
    dff_away_0_right_q,
    dff_away_0_right_qn,
    dff_away_1_left_q,
    dff_away_1_left_qn,
    dff_away_1_right_q,
    dff_away_1_right_qn,
    dff_away_2_left_q,
    dff_away_2_left_qn,
    dff_away_2_right_q,
    dff_away_2_right_qn,
    dff_away_3_left_q,
    dff_away_3_left_qn,
    dff_away_3_right_q,
    dff_away_3_right_qn,
    dff_away_4_left_q,
    dff_away_4_left_qn,
    dff_away_4_right_q,
    dff_away_4_right_qn,
    dff_away_5_left_q,
    dff_away_5_left_qn,
    dff_away_5_right_q,
    dff_away_5_right_qn,
    dff_away_6_left_q,
    dff_away_6_left_qn,
    dff_away_6_right_q,
    dff_away_6_right_qn,
    dff_mux4_0_left_x,
    dff_mux4_0_right_x,
    dff_mux4_4_left_x,
    dff_mux4_4_right_x,
    dff_dlhq_1_left_q,
    dff_dlhq_1_middle_qn,
    dff_dlhq_1_right_q,
    dff_dlhq_5_left_q,
    dff_dlhq_5_middle_qn,
    dff_dlhq_5_right_q,
    dff_and2_2_left_x,
    dff_and2_2_middle_q,
    dff_and2_2_middle_qn,
    dff_and2_2_right_x,
    dff_and2_6_left_x,
    dff_and2_6_middle_q,
    dff_and2_6_middle_qn,
    dff_and2_6_right_x,
    tbuf_same_0_right_z,
    tbuf_same_1_right_z,
    tbuf_same_2_right_z,
    tbuf_same_3_right_z,
    tbuf_same_4_right_z,
    tbuf_same_5_right_z,
    tbuf_same_6_right_z,
    tbuf_flipped_0_right_z,
    tbuf_flipped_1_right_z,
    tbuf_flipped_2_right_z,
    tbuf_flipped_3_right_z,
    tbuf_flipped_4_right_z,
    tbuf_flipped_5_right_z,
    tbuf_flipped_6_right_z,
    tbuf_facing_0_right_z,
    tbuf_facing_1_right_z,
    tbuf_facing_2_right_z,
    tbuf_facing_3_right_z,
    tbuf_facing_4_right_z,
    tbuf_facing_5_right_z,
    tbuf_facing_6_right_z,
    tbuf_away_0_right_z,
    tbuf_away_1_right_z,
    tbuf_away_2_right_z,
    tbuf_away_3_right_z,
    tbuf_away_4_right_z,
    tbuf_away_5_right_z,
    tbuf_away_6_right_z,
    tbuf_mux4_0_right_x,
    tbuf_mux4_3_right_x,
    tbuf_dlhq_5_right_q,
    tbuf_dlhq_6_right_q,
    tbuf_and2_1_middle_z,
    tbuf_and2_1_right_x,
    tbuf_and2_4_middle_z,
    tbuf_and2_4_right_x
);

    // ------------------------------------------------------------------------
    // ports
    // ------------------------------------------------------------------------

    input  shared_a0;
    input  shared_a1;
    input  shared_a2;
    input  shared_a3;
    input  shared_b1;
    input  shared_b2;
    input  shared_b3;
    input  shared_clk;
    input  shared_d;
    input  shared_d_right;
    input  shared_en_left;
    input  shared_en_right;
    input  shared_s0;
    input  shared_s1;
    input  shared_we_left;
    input  shared_we_right;

    output latch_same_0_left_qn;
    output latch_same_0_right_q;
    output latch_same_0_right_qn;
    output latch_same_1_left_qn;
    output latch_same_1_right_q;
    output latch_same_1_right_qn;
    output latch_same_2_left_qn;
    output latch_same_2_right_q;
    output latch_same_2_right_qn;
    output latch_same_3_left_qn;
    output latch_same_3_right_q;
    output latch_same_3_right_qn;
    output latch_same_4_left_qn;
    output latch_same_4_right_q;
    output latch_same_4_right_qn;
    output latch_same_5_left_qn;
    output latch_same_5_right_q;
    output latch_same_5_right_qn;
    output latch_same_6_left_qn;
    output latch_same_6_right_q;
    output latch_same_6_right_qn;
    output latch_flipped_0_left_qn;
    output latch_flipped_0_right_q;
    output latch_flipped_0_right_qn;
    output latch_flipped_1_left_qn;
    output latch_flipped_1_right_q;
    output latch_flipped_1_right_qn;
    output latch_flipped_2_left_qn;
    output latch_flipped_2_right_q;
    output latch_flipped_2_right_qn;
    output latch_flipped_3_left_qn;
    output latch_flipped_3_right_q;
    output latch_flipped_3_right_qn;
    output latch_flipped_4_left_qn;
    output latch_flipped_4_right_q;
    output latch_flipped_4_right_qn;
    output latch_flipped_5_left_qn;
    output latch_flipped_5_right_q;
    output latch_flipped_5_right_qn;
    output latch_flipped_6_left_qn;
    output latch_flipped_6_right_q;
    output latch_flipped_6_right_qn;
    output latch_facing_0_left_qn;
    output latch_facing_0_right_q;
    output latch_facing_0_right_qn;
    output latch_facing_1_left_qn;
    output latch_facing_1_right_q;
    output latch_facing_1_right_qn;
    output latch_facing_2_left_qn;
    output latch_facing_2_right_q;
    output latch_facing_2_right_qn;
    output latch_facing_3_left_qn;
    output latch_facing_3_right_q;
    output latch_facing_3_right_qn;
    output latch_facing_4_left_qn;
    output latch_facing_4_right_q;
    output latch_facing_4_right_qn;
    output latch_facing_5_left_qn;
    output latch_facing_5_right_q;
    output latch_facing_5_right_qn;
    output latch_facing_6_left_qn;
    output latch_facing_6_right_q;
    output latch_facing_6_right_qn;
    output latch_away_0_left_qn;
    output latch_away_0_right_q;
    output latch_away_0_right_qn;
    output latch_away_1_left_qn;
    output latch_away_1_right_q;
    output latch_away_1_right_qn;
    output latch_away_2_left_qn;
    output latch_away_2_right_q;
    output latch_away_2_right_qn;
    output latch_away_3_left_qn;
    output latch_away_3_right_q;
    output latch_away_3_right_qn;
    output latch_away_4_left_qn;
    output latch_away_4_right_q;
    output latch_away_4_right_qn;
    output latch_away_5_left_qn;
    output latch_away_5_right_q;
    output latch_away_5_right_qn;
    output latch_away_6_left_qn;
    output latch_away_6_right_q;
    output latch_away_6_right_qn;
    output latch_mux4_0_right_x;
    output latch_mux4_3_right_x;
    output latch_dlhq_1_middle_q;
    output latch_dlhq_1_middle_qn;
    output latch_dlhq_1_right_q;
    output latch_dlhq_5_middle_q;
    output latch_dlhq_5_middle_qn;
    output latch_dlhq_5_right_q;
    output latch_and2_2_middle_q;
    output latch_and2_2_middle_qn;
    output latch_and2_2_right_x;
    output latch_and2_5_middle_q;
    output latch_and2_5_middle_qn;
    output latch_and2_5_right_x;
    output mux_same_0_right_x;
    output mux_same_1_right_x;
    output mux_same_2_right_x;
    output mux_same_3_right_x;
    output mux_same_4_right_x;
    output mux_same_5_right_x;
    output mux_same_6_right_x;
    output mux_flipped_0_right_x;
    output mux_flipped_1_right_x;
    output mux_flipped_2_right_x;
    output mux_flipped_3_right_x;
    output mux_flipped_4_right_x;
    output mux_flipped_5_right_x;
    output mux_flipped_6_right_x;
    output mux_facing_0_right_x;
    output mux_facing_1_right_x;
    output mux_facing_2_right_x;
    output mux_facing_3_right_x;
    output mux_facing_4_right_x;
    output mux_facing_5_right_x;
    output mux_facing_6_right_x;
    output mux_away_0_right_x;
    output mux_away_1_right_x;
    output mux_away_2_right_x;
    output mux_away_3_right_x;
    output mux_away_4_right_x;
    output mux_away_5_right_x;
    output mux_away_6_right_x;
    output mux_mux4_0_right_x;
    output mux_mux4_2_right_x;
    output mux_dlhq_4_right_q;
    output mux_dlhq_6_right_q;
    output mux_and2_3_right_x;
    output mux_and2_6_right_x;
    output dff_same_0_left_q;
    output dff_same_0_left_qn;
    output dff_same_0_right_q;
    output dff_same_0_right_qn;
    output dff_same_1_left_q;
    output dff_same_1_left_qn;
    output dff_same_1_right_q;
    output dff_same_1_right_qn;
    output dff_same_2_left_q;
    output dff_same_2_left_qn;
    output dff_same_2_right_q;
    output dff_same_2_right_qn;
    output dff_same_3_left_q;
    output dff_same_3_left_qn;
    output dff_same_3_right_q;
    output dff_same_3_right_qn;
    output dff_same_4_left_q;
    output dff_same_4_left_qn;
    output dff_same_4_right_q;
    output dff_same_4_right_qn;
    output dff_same_5_left_q;
    output dff_same_5_left_qn;
    output dff_same_5_right_q;
    output dff_same_5_right_qn;
    output dff_same_6_left_q;
    output dff_same_6_left_qn;
    output dff_same_6_right_q;
    output dff_same_6_right_qn;
    output dff_flipped_0_left_q;
    output dff_flipped_0_left_qn;
    output dff_flipped_0_right_q;
    output dff_flipped_0_right_qn;
    output dff_flipped_1_left_q;
    output dff_flipped_1_left_qn;
    output dff_flipped_1_right_q;
    output dff_flipped_1_right_qn;
    output dff_flipped_2_left_q;
    output dff_flipped_2_left_qn;
    output dff_flipped_2_right_q;
    output dff_flipped_2_right_qn;
    output dff_flipped_3_left_q;
    output dff_flipped_3_left_qn;
    output dff_flipped_3_right_q;
    output dff_flipped_3_right_qn;
    output dff_flipped_4_left_q;
    output dff_flipped_4_left_qn;
    output dff_flipped_4_right_q;
    output dff_flipped_4_right_qn;
    output dff_flipped_5_left_q;
    output dff_flipped_5_left_qn;
    output dff_flipped_5_right_q;
    output dff_flipped_5_right_qn;
    output dff_flipped_6_left_q;
    output dff_flipped_6_left_qn;
    output dff_flipped_6_right_q;
    output dff_flipped_6_right_qn;
    output dff_facing_0_left_q;
    output dff_facing_0_left_qn;
    output dff_facing_0_right_q;
    output dff_facing_0_right_qn;
    output dff_facing_1_left_q;
    output dff_facing_1_left_qn;
    output dff_facing_1_right_q;
    output dff_facing_1_right_qn;
    output dff_facing_2_left_q;
    output dff_facing_2_left_qn;
    output dff_facing_2_right_q;
    output dff_facing_2_right_qn;
    output dff_facing_3_left_q;
    output dff_facing_3_left_qn;
    output dff_facing_3_right_q;
    output dff_facing_3_right_qn;
    output dff_facing_4_left_q;
    output dff_facing_4_left_qn;
    output dff_facing_4_right_q;
    output dff_facing_4_right_qn;
    output dff_facing_5_left_q;
    output dff_facing_5_left_qn;
    output dff_facing_5_right_q;
    output dff_facing_5_right_qn;
    output dff_facing_6_left_q;
    output dff_facing_6_left_qn;
    output dff_facing_6_right_q;
    output dff_facing_6_right_qn;
    output dff_away_0_left_q;
    output dff_away_0_left_qn;
    output dff_away_0_right_q;
    output dff_away_0_right_qn;
    output dff_away_1_left_q;
    output dff_away_1_left_qn;
    output dff_away_1_right_q;
    output dff_away_1_right_qn;
    output dff_away_2_left_q;
    output dff_away_2_left_qn;
    output dff_away_2_right_q;
    output dff_away_2_right_qn;
    output dff_away_3_left_q;
    output dff_away_3_left_qn;
    output dff_away_3_right_q;
    output dff_away_3_right_qn;
    output dff_away_4_left_q;
    output dff_away_4_left_qn;
    output dff_away_4_right_q;
    output dff_away_4_right_qn;
    output dff_away_5_left_q;
    output dff_away_5_left_qn;
    output dff_away_5_right_q;
    output dff_away_5_right_qn;
    output dff_away_6_left_q;
    output dff_away_6_left_qn;
    output dff_away_6_right_q;
    output dff_away_6_right_qn;
    output dff_mux4_0_left_x;
    output dff_mux4_0_right_x;
    output dff_mux4_4_left_x;
    output dff_mux4_4_right_x;
    output dff_dlhq_1_left_q;
    output dff_dlhq_1_middle_qn;
    output dff_dlhq_1_right_q;
    output dff_dlhq_5_left_q;
    output dff_dlhq_5_middle_qn;
    output dff_dlhq_5_right_q;
    output dff_and2_2_left_x;
    output dff_and2_2_middle_q;
    output dff_and2_2_middle_qn;
    output dff_and2_2_right_x;
    output dff_and2_6_left_x;
    output dff_and2_6_middle_q;
    output dff_and2_6_middle_qn;
    output dff_and2_6_right_x;
    output tbuf_same_0_right_z;
    output tbuf_same_1_right_z;
    output tbuf_same_2_right_z;
    output tbuf_same_3_right_z;
    output tbuf_same_4_right_z;
    output tbuf_same_5_right_z;
    output tbuf_same_6_right_z;
    output tbuf_flipped_0_right_z;
    output tbuf_flipped_1_right_z;
    output tbuf_flipped_2_right_z;
    output tbuf_flipped_3_right_z;
    output tbuf_flipped_4_right_z;
    output tbuf_flipped_5_right_z;
    output tbuf_flipped_6_right_z;
    output tbuf_facing_0_right_z;
    output tbuf_facing_1_right_z;
    output tbuf_facing_2_right_z;
    output tbuf_facing_3_right_z;
    output tbuf_facing_4_right_z;
    output tbuf_facing_5_right_z;
    output tbuf_facing_6_right_z;
    output tbuf_away_0_right_z;
    output tbuf_away_1_right_z;
    output tbuf_away_2_right_z;
    output tbuf_away_3_right_z;
    output tbuf_away_4_right_z;
    output tbuf_away_5_right_z;
    output tbuf_away_6_right_z;
    output tbuf_mux4_0_right_x;
    output tbuf_mux4_3_right_x;
    output tbuf_dlhq_5_right_q;
    output tbuf_dlhq_6_right_q;
    output tbuf_and2_1_middle_z;
    output tbuf_and2_1_right_x;
    output tbuf_and2_4_middle_z;
    output tbuf_and2_4_right_x;

    // ------------------------------------------------------------------------
    // links between neighbours
    // ------------------------------------------------------------------------

    wire   latch_same_0_left_q;
    wire   latch_same_1_left_q;
    wire   latch_same_2_left_q;
    wire   latch_same_3_left_q;
    wire   latch_same_4_left_q;
    wire   latch_same_5_left_q;
    wire   latch_same_6_left_q;
    wire   latch_flipped_0_left_q;
    wire   latch_flipped_1_left_q;
    wire   latch_flipped_2_left_q;
    wire   latch_flipped_3_left_q;
    wire   latch_flipped_4_left_q;
    wire   latch_flipped_5_left_q;
    wire   latch_flipped_6_left_q;
    wire   latch_facing_0_left_q;
    wire   latch_facing_1_left_q;
    wire   latch_facing_2_left_q;
    wire   latch_facing_3_left_q;
    wire   latch_facing_4_left_q;
    wire   latch_facing_5_left_q;
    wire   latch_facing_6_left_q;
    wire   latch_away_0_left_q;
    wire   latch_away_1_left_q;
    wire   latch_away_2_left_q;
    wire   latch_away_3_left_q;
    wire   latch_away_4_left_q;
    wire   latch_away_5_left_q;
    wire   latch_away_6_left_q;
    wire   latch_mux4_0_left_x;
    wire   latch_mux4_0_middle_q;
    wire   latch_mux4_0_middle_qn;
    wire   latch_mux4_3_left_x;
    wire   latch_mux4_3_middle_q;
    wire   latch_mux4_3_middle_qn;
    wire   latch_dlhq_1_left_q;
    wire   latch_dlhq_5_left_q;
    wire   latch_and2_2_left_x;
    wire   latch_and2_5_left_x;
    wire   mux_same_0_left_x;
    wire   mux_same_1_left_x;
    wire   mux_same_2_left_x;
    wire   mux_same_3_left_x;
    wire   mux_same_4_left_x;
    wire   mux_same_5_left_x;
    wire   mux_same_6_left_x;
    wire   mux_flipped_0_left_x;
    wire   mux_flipped_1_left_x;
    wire   mux_flipped_2_left_x;
    wire   mux_flipped_3_left_x;
    wire   mux_flipped_4_left_x;
    wire   mux_flipped_5_left_x;
    wire   mux_flipped_6_left_x;
    wire   mux_facing_0_left_x;
    wire   mux_facing_1_left_x;
    wire   mux_facing_2_left_x;
    wire   mux_facing_3_left_x;
    wire   mux_facing_4_left_x;
    wire   mux_facing_5_left_x;
    wire   mux_facing_6_left_x;
    wire   mux_away_0_left_x;
    wire   mux_away_1_left_x;
    wire   mux_away_2_left_x;
    wire   mux_away_3_left_x;
    wire   mux_away_4_left_x;
    wire   mux_away_5_left_x;
    wire   mux_away_6_left_x;
    wire   mux_mux4_0_left_x;
    wire   mux_mux4_0_middle_x;
    wire   mux_mux4_2_left_x;
    wire   mux_mux4_2_middle_x;
    wire   mux_dlhq_4_left_q;
    wire   mux_dlhq_4_middle_x;
    wire   mux_dlhq_6_left_q;
    wire   mux_dlhq_6_middle_x;
    wire   mux_and2_3_left_x;
    wire   mux_and2_3_middle_x;
    wire   mux_and2_6_left_x;
    wire   mux_and2_6_middle_x;
    wire   dff_mux4_0_middle_q;
    wire   dff_mux4_0_middle_qn;
    wire   dff_mux4_4_middle_q;
    wire   dff_mux4_4_middle_qn;
    wire   dff_dlhq_1_middle_q;
    wire   dff_dlhq_5_middle_q;
    wire   tbuf_same_0_left_z;
    wire   tbuf_same_1_left_z;
    wire   tbuf_same_2_left_z;
    wire   tbuf_same_3_left_z;
    wire   tbuf_same_4_left_z;
    wire   tbuf_same_5_left_z;
    wire   tbuf_same_6_left_z;
    wire   tbuf_flipped_0_left_z;
    wire   tbuf_flipped_1_left_z;
    wire   tbuf_flipped_2_left_z;
    wire   tbuf_flipped_3_left_z;
    wire   tbuf_flipped_4_left_z;
    wire   tbuf_flipped_5_left_z;
    wire   tbuf_flipped_6_left_z;
    wire   tbuf_facing_0_left_z;
    wire   tbuf_facing_1_left_z;
    wire   tbuf_facing_2_left_z;
    wire   tbuf_facing_3_left_z;
    wire   tbuf_facing_4_left_z;
    wire   tbuf_facing_5_left_z;
    wire   tbuf_facing_6_left_z;
    wire   tbuf_away_0_left_z;
    wire   tbuf_away_1_left_z;
    wire   tbuf_away_2_left_z;
    wire   tbuf_away_3_left_z;
    wire   tbuf_away_4_left_z;
    wire   tbuf_away_5_left_z;
    wire   tbuf_away_6_left_z;
    wire   tbuf_mux4_0_left_x;
    wire   tbuf_mux4_0_middle_z;
    wire   tbuf_mux4_3_left_x;
    wire   tbuf_mux4_3_middle_z;
    wire   tbuf_dlhq_5_left_q;
    wire   tbuf_dlhq_5_middle_z;
    wire   tbuf_dlhq_6_left_q;
    wire   tbuf_dlhq_6_middle_z;
    wire   tbuf_and2_1_left_x;
    wire   tbuf_and2_4_left_x;

    // ------------------------------------------------------------------------
    // CFGLATCH_X1 groups
    // ------------------------------------------------------------------------

    // latch_same_0: both R0, row 16 site 38
    CFGLATCH_X1 latch_same_0_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_0_left_q),
        .QN (latch_same_0_left_qn)
    );
    CFGLATCH_X1 latch_same_0_right (
        .D  (latch_same_0_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_0_right_q),
        .QN (latch_same_0_right_qn)
    );

    // latch_same_1: both R0, row 0 site 39
    CFGLATCH_X1 latch_same_1_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_1_left_q),
        .QN (latch_same_1_left_qn)
    );
    CFGLATCH_X1 latch_same_1_right (
        .D  (latch_same_1_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_1_right_q),
        .QN (latch_same_1_right_qn)
    );

    // latch_same_2: both R0, row 16 site 117
    CFGLATCH_X1 latch_same_2_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_2_left_q),
        .QN (latch_same_2_left_qn)
    );
    CFGLATCH_X1 latch_same_2_right (
        .D  (latch_same_2_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_2_right_q),
        .QN (latch_same_2_right_qn)
    );

    // latch_same_3: both R0, row 16 site 146
    CFGLATCH_X1 latch_same_3_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_3_left_q),
        .QN (latch_same_3_left_qn)
    );
    CFGLATCH_X1 latch_same_3_right (
        .D  (latch_same_3_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_3_right_q),
        .QN (latch_same_3_right_qn)
    );

    // latch_same_4: both R0, row 16 site 196
    CFGLATCH_X1 latch_same_4_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_4_left_q),
        .QN (latch_same_4_left_qn)
    );
    CFGLATCH_X1 latch_same_4_right (
        .D  (latch_same_4_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_4_right_q),
        .QN (latch_same_4_right_qn)
    );

    // latch_same_5: both R0, row 16 site 225
    CFGLATCH_X1 latch_same_5_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_5_left_q),
        .QN (latch_same_5_left_qn)
    );
    CFGLATCH_X1 latch_same_5_right (
        .D  (latch_same_5_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_5_right_q),
        .QN (latch_same_5_right_qn)
    );

    // latch_same_6: both R0, row 18 site 37
    CFGLATCH_X1 latch_same_6_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_same_6_left_q),
        .QN (latch_same_6_left_qn)
    );
    CFGLATCH_X1 latch_same_6_right (
        .D  (latch_same_6_left_q),
        .WE (shared_we_right),
        .Q  (latch_same_6_right_q),
        .QN (latch_same_6_right_qn)
    );

    // latch_flipped_0: both MX, in a flipped row, row 17 site 115
    CFGLATCH_X1 latch_flipped_0_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_0_left_q),
        .QN (latch_flipped_0_left_qn)
    );
    CFGLATCH_X1 latch_flipped_0_right (
        .D  (latch_flipped_0_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_0_right_q),
        .QN (latch_flipped_0_right_qn)
    );

    // latch_flipped_1: both MX, in a flipped row, row 17 site 144
    CFGLATCH_X1 latch_flipped_1_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_1_left_q),
        .QN (latch_flipped_1_left_qn)
    );
    CFGLATCH_X1 latch_flipped_1_right (
        .D  (latch_flipped_1_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_1_right_q),
        .QN (latch_flipped_1_right_qn)
    );

    // latch_flipped_2: both MX, in a flipped row, row 17 site 194
    CFGLATCH_X1 latch_flipped_2_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_2_left_q),
        .QN (latch_flipped_2_left_qn)
    );
    CFGLATCH_X1 latch_flipped_2_right (
        .D  (latch_flipped_2_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_2_right_q),
        .QN (latch_flipped_2_right_qn)
    );

    // latch_flipped_3: both MX, in a flipped row, row 17 site 223
    CFGLATCH_X1 latch_flipped_3_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_3_left_q),
        .QN (latch_flipped_3_left_qn)
    );
    CFGLATCH_X1 latch_flipped_3_right (
        .D  (latch_flipped_3_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_3_right_q),
        .QN (latch_flipped_3_right_qn)
    );

    // latch_flipped_4: both MX, in a flipped row, row 23 site 42
    CFGLATCH_X1 latch_flipped_4_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_4_left_q),
        .QN (latch_flipped_4_left_qn)
    );
    CFGLATCH_X1 latch_flipped_4_right (
        .D  (latch_flipped_4_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_4_right_q),
        .QN (latch_flipped_4_right_qn)
    );

    // latch_flipped_5: both MX, in a flipped row, row 23 site 71
    CFGLATCH_X1 latch_flipped_5_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_5_left_q),
        .QN (latch_flipped_5_left_qn)
    );
    CFGLATCH_X1 latch_flipped_5_right (
        .D  (latch_flipped_5_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_5_right_q),
        .QN (latch_flipped_5_right_qn)
    );

    // latch_flipped_6: both MX, in a flipped row, row 23 site 121
    CFGLATCH_X1 latch_flipped_6_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_flipped_6_left_q),
        .QN (latch_flipped_6_left_qn)
    );
    CFGLATCH_X1 latch_flipped_6_right (
        .D  (latch_flipped_6_left_q),
        .WE (shared_we_right),
        .Q  (latch_flipped_6_right_q),
        .QN (latch_flipped_6_right_qn)
    );

    // latch_facing_0: R0 and MY, facing, row 18 site 66
    CFGLATCH_X1 latch_facing_0_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_0_left_q),
        .QN (latch_facing_0_left_qn)
    );
    CFGLATCH_X1 latch_facing_0_right (
        .D  (latch_facing_0_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_0_right_q),
        .QN (latch_facing_0_right_qn)
    );

    // latch_facing_1: R0 and MY, facing, row 18 site 116
    CFGLATCH_X1 latch_facing_1_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_1_left_q),
        .QN (latch_facing_1_left_qn)
    );
    CFGLATCH_X1 latch_facing_1_right (
        .D  (latch_facing_1_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_1_right_q),
        .QN (latch_facing_1_right_qn)
    );

    // latch_facing_2: R0 and MY, facing, row 18 site 145
    CFGLATCH_X1 latch_facing_2_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_2_left_q),
        .QN (latch_facing_2_left_qn)
    );
    CFGLATCH_X1 latch_facing_2_right (
        .D  (latch_facing_2_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_2_right_q),
        .QN (latch_facing_2_right_qn)
    );

    // latch_facing_3: R0 and MY, facing, row 18 site 195
    CFGLATCH_X1 latch_facing_3_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_3_left_q),
        .QN (latch_facing_3_left_qn)
    );
    CFGLATCH_X1 latch_facing_3_right (
        .D  (latch_facing_3_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_3_right_q),
        .QN (latch_facing_3_right_qn)
    );

    // latch_facing_4: R0 and MY, facing, row 18 site 224
    CFGLATCH_X1 latch_facing_4_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_4_left_q),
        .QN (latch_facing_4_left_qn)
    );
    CFGLATCH_X1 latch_facing_4_right (
        .D  (latch_facing_4_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_4_right_q),
        .QN (latch_facing_4_right_qn)
    );

    // latch_facing_5: R0 and MY, facing, row 20 site 43
    CFGLATCH_X1 latch_facing_5_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_5_left_q),
        .QN (latch_facing_5_left_qn)
    );
    CFGLATCH_X1 latch_facing_5_right (
        .D  (latch_facing_5_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_5_right_q),
        .QN (latch_facing_5_right_qn)
    );

    // latch_facing_6: R0 and MY, facing, row 20 site 72
    CFGLATCH_X1 latch_facing_6_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_facing_6_left_q),
        .QN (latch_facing_6_left_qn)
    );
    CFGLATCH_X1 latch_facing_6_right (
        .D  (latch_facing_6_left_q),
        .WE (shared_we_right),
        .Q  (latch_facing_6_right_q),
        .QN (latch_facing_6_right_qn)
    );

    // latch_away_0: MY and R0, back to back, row 20 site 115
    CFGLATCH_X1 latch_away_0_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_0_left_q),
        .QN (latch_away_0_left_qn)
    );
    CFGLATCH_X1 latch_away_0_right (
        .D  (latch_away_0_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_0_right_q),
        .QN (latch_away_0_right_qn)
    );

    // latch_away_1: MY and R0, back to back, row 20 site 144
    CFGLATCH_X1 latch_away_1_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_1_left_q),
        .QN (latch_away_1_left_qn)
    );
    CFGLATCH_X1 latch_away_1_right (
        .D  (latch_away_1_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_1_right_q),
        .QN (latch_away_1_right_qn)
    );

    // latch_away_2: MY and R0, back to back, row 20 site 194
    CFGLATCH_X1 latch_away_2_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_2_left_q),
        .QN (latch_away_2_left_qn)
    );
    CFGLATCH_X1 latch_away_2_right (
        .D  (latch_away_2_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_2_right_q),
        .QN (latch_away_2_right_qn)
    );

    // latch_away_3: MY and R0, back to back, row 20 site 223
    CFGLATCH_X1 latch_away_3_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_3_left_q),
        .QN (latch_away_3_left_qn)
    );
    CFGLATCH_X1 latch_away_3_right (
        .D  (latch_away_3_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_3_right_q),
        .QN (latch_away_3_right_qn)
    );

    // latch_away_4: MY and R0, back to back, row 26 site 231
    CFGLATCH_X1 latch_away_4_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_4_left_q),
        .QN (latch_away_4_left_qn)
    );
    CFGLATCH_X1 latch_away_4_right (
        .D  (latch_away_4_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_4_right_q),
        .QN (latch_away_4_right_qn)
    );

    // latch_away_5: MY and R0, back to back, row 28 site 71
    CFGLATCH_X1 latch_away_5_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_5_left_q),
        .QN (latch_away_5_left_qn)
    );
    CFGLATCH_X1 latch_away_5_right (
        .D  (latch_away_5_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_5_right_q),
        .QN (latch_away_5_right_qn)
    );

    // latch_away_6: MY and R0, back to back, row 30 site 198
    CFGLATCH_X1 latch_away_6_left (
        .D  (shared_d),
        .WE (shared_we_left),
        .Q  (latch_away_6_left_q),
        .QN (latch_away_6_left_qn)
    );
    CFGLATCH_X1 latch_away_6_right (
        .D  (latch_away_6_left_q),
        .WE (shared_we_right),
        .Q  (latch_away_6_right_q),
        .QN (latch_away_6_right_qn)
    );

    // latch_mux4_0: between two sg13g2_mux4_1, row 22 site 196
    sg13g2_mux4_1 latch_mux4_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (latch_mux4_0_left_x)
    );
    CFGLATCH_X1 latch_mux4_0_middle (
        .D  (latch_mux4_0_left_x),
        .WE (shared_we_left),
        .Q  (latch_mux4_0_middle_q),
        .QN (latch_mux4_0_middle_qn)
    );
    sg13g2_mux4_1 latch_mux4_0_right (
        .A1 (latch_mux4_0_middle_qn),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (latch_mux4_0_middle_q),
        .X  (latch_mux4_0_right_x)
    );

    // latch_mux4_3: between two sg13g2_mux4_1, row 24 site 192
    sg13g2_mux4_1 latch_mux4_3_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (latch_mux4_3_left_x)
    );
    CFGLATCH_X1 latch_mux4_3_middle (
        .D  (latch_mux4_3_left_x),
        .WE (shared_we_left),
        .Q  (latch_mux4_3_middle_q),
        .QN (latch_mux4_3_middle_qn)
    );
    sg13g2_mux4_1 latch_mux4_3_right (
        .A1 (latch_mux4_3_middle_qn),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (latch_mux4_3_middle_q),
        .X  (latch_mux4_3_right_x)
    );

    // latch_dlhq_1: between two sg13g2_dlhq_1, row 22 site 117
    sg13g2_dlhq_1 latch_dlhq_1_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (latch_dlhq_1_left_q)
    );
    CFGLATCH_X1 latch_dlhq_1_middle (
        .D  (latch_dlhq_1_left_q),
        .WE (shared_we_right),
        .Q  (latch_dlhq_1_middle_q),
        .QN (latch_dlhq_1_middle_qn)
    );
    sg13g2_dlhq_1 latch_dlhq_1_right (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (latch_dlhq_1_right_q)
    );

    // latch_dlhq_5: between two sg13g2_dlhq_1, row 24 site 114
    sg13g2_dlhq_1 latch_dlhq_5_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (latch_dlhq_5_left_q)
    );
    CFGLATCH_X1 latch_dlhq_5_middle (
        .D  (latch_dlhq_5_left_q),
        .WE (shared_we_right),
        .Q  (latch_dlhq_5_middle_q),
        .QN (latch_dlhq_5_middle_qn)
    );
    sg13g2_dlhq_1 latch_dlhq_5_right (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (latch_dlhq_5_right_q)
    );

    // latch_and2_2: between two sg13g2_and2_1, row 28 site 116
    sg13g2_and2_1 latch_and2_2_left (
        .A (shared_a0),
        .B (shared_a1),
        .X (latch_and2_2_left_x)
    );
    CFGLATCH_X1 latch_and2_2_middle (
        .D  (latch_and2_2_left_x),
        .WE (shared_we_left),
        .Q  (latch_and2_2_middle_q),
        .QN (latch_and2_2_middle_qn)
    );
    sg13g2_and2_1 latch_and2_2_right (
        .A (shared_b1),
        .B (shared_b2),
        .X (latch_and2_2_right_x)
    );

    // latch_and2_5: between two sg13g2_and2_1, row 28 site 196
    sg13g2_and2_1 latch_and2_5_left (
        .A (shared_a0),
        .B (shared_a1),
        .X (latch_and2_5_left_x)
    );
    CFGLATCH_X1 latch_and2_5_middle (
        .D  (latch_and2_5_left_x),
        .WE (shared_we_left),
        .Q  (latch_and2_5_middle_q),
        .QN (latch_and2_5_middle_qn)
    );
    sg13g2_and2_1 latch_and2_5_right (
        .A (shared_b1),
        .B (shared_b2),
        .X (latch_and2_5_right_x)
    );

    // ------------------------------------------------------------------------
    // CFGDFF_X1 groups
    // ------------------------------------------------------------------------

    // dff_same_0: both R0, row 0 site 192
    CFGDFF_X1 dff_same_0_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_0_left_q),
        .QN  (dff_same_0_left_qn)
    );
    CFGDFF_X1 dff_same_0_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_0_right_q),
        .QN  (dff_same_0_right_qn)
    );

    // dff_same_1: both R0, row 30 site 53
    CFGDFF_X1 dff_same_1_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_1_left_q),
        .QN  (dff_same_1_left_qn)
    );
    CFGDFF_X1 dff_same_1_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_1_right_q),
        .QN  (dff_same_1_right_qn)
    );

    // dff_same_2: both R0, row 28 site 222
    CFGDFF_X1 dff_same_2_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_2_left_q),
        .QN  (dff_same_2_left_qn)
    );
    CFGDFF_X1 dff_same_2_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_2_right_q),
        .QN  (dff_same_2_right_qn)
    );

    // dff_same_3: both R0, row 16 site 62
    CFGDFF_X1 dff_same_3_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_3_left_q),
        .QN  (dff_same_3_left_qn)
    );
    CFGDFF_X1 dff_same_3_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_3_right_q),
        .QN  (dff_same_3_right_qn)
    );

    // dff_same_4: both R0, row 0 site 63
    CFGDFF_X1 dff_same_4_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_4_left_q),
        .QN  (dff_same_4_left_qn)
    );
    CFGDFF_X1 dff_same_4_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_4_right_q),
        .QN  (dff_same_4_right_qn)
    );

    // dff_same_5: both R0, row 30 site 127
    CFGDFF_X1 dff_same_5_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_5_left_q),
        .QN  (dff_same_5_left_qn)
    );
    CFGDFF_X1 dff_same_5_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_5_right_q),
        .QN  (dff_same_5_right_qn)
    );

    // dff_same_6: both R0, row 0 site 114
    CFGDFF_X1 dff_same_6_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_same_6_left_q),
        .QN  (dff_same_6_left_qn)
    );
    CFGDFF_X1 dff_same_6_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_same_6_right_q),
        .QN  (dff_same_6_right_qn)
    );

    // dff_flipped_0: both MX, in a flipped row, row 31 site 52
    CFGDFF_X1 dff_flipped_0_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_0_left_q),
        .QN  (dff_flipped_0_left_qn)
    );
    CFGDFF_X1 dff_flipped_0_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_0_right_q),
        .QN  (dff_flipped_0_right_qn)
    );

    // dff_flipped_1: both MX, in a flipped row, row 31 site 207
    CFGDFF_X1 dff_flipped_1_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_1_left_q),
        .QN  (dff_flipped_1_left_qn)
    );
    CFGDFF_X1 dff_flipped_1_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_1_right_q),
        .QN  (dff_flipped_1_right_qn)
    );

    // dff_flipped_2: both MX, in a flipped row, row 33 site 131
    CFGDFF_X1 dff_flipped_2_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_2_left_q),
        .QN  (dff_flipped_2_left_qn)
    );
    CFGDFF_X1 dff_flipped_2_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_2_right_q),
        .QN  (dff_flipped_2_right_qn)
    );

    // dff_flipped_3: both MX, in a flipped row, row 35 site 48
    CFGDFF_X1 dff_flipped_3_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_3_left_q),
        .QN  (dff_flipped_3_left_qn)
    );
    CFGDFF_X1 dff_flipped_3_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_3_right_q),
        .QN  (dff_flipped_3_right_qn)
    );

    // dff_flipped_4: both MX, in a flipped row, row 35 site 210
    CFGDFF_X1 dff_flipped_4_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_4_left_q),
        .QN  (dff_flipped_4_left_qn)
    );
    CFGDFF_X1 dff_flipped_4_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_4_right_q),
        .QN  (dff_flipped_4_right_qn)
    );

    // dff_flipped_5: both MX, in a flipped row, row 37 site 127
    CFGDFF_X1 dff_flipped_5_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_5_left_q),
        .QN  (dff_flipped_5_left_qn)
    );
    CFGDFF_X1 dff_flipped_5_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_5_right_q),
        .QN  (dff_flipped_5_right_qn)
    );

    // dff_flipped_6: both MX, in a flipped row, row 39 site 212
    CFGDFF_X1 dff_flipped_6_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_flipped_6_left_q),
        .QN  (dff_flipped_6_left_qn)
    );
    CFGDFF_X1 dff_flipped_6_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_flipped_6_right_q),
        .QN  (dff_flipped_6_right_qn)
    );

    // dff_facing_0: R0 and MY, facing, row 26 site 192
    CFGDFF_X1 dff_facing_0_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_0_left_q),
        .QN  (dff_facing_0_left_qn)
    );
    CFGDFF_X1 dff_facing_0_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_0_right_q),
        .QN  (dff_facing_0_right_qn)
    );

    // dff_facing_1: R0 and MY, facing, row 32 site 53
    CFGDFF_X1 dff_facing_1_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_1_left_q),
        .QN  (dff_facing_1_left_qn)
    );
    CFGDFF_X1 dff_facing_1_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_1_right_q),
        .QN  (dff_facing_1_right_qn)
    );

    // dff_facing_2: R0 and MY, facing, row 32 site 131
    CFGDFF_X1 dff_facing_2_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_2_left_q),
        .QN  (dff_facing_2_left_qn)
    );
    CFGDFF_X1 dff_facing_2_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_2_right_q),
        .QN  (dff_facing_2_right_qn)
    );

    // dff_facing_3: R0 and MY, facing, row 32 site 209
    CFGDFF_X1 dff_facing_3_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_3_left_q),
        .QN  (dff_facing_3_left_qn)
    );
    CFGDFF_X1 dff_facing_3_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_3_right_q),
        .QN  (dff_facing_3_right_qn)
    );

    // dff_facing_4: R0 and MY, facing, row 34 site 49
    CFGDFF_X1 dff_facing_4_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_4_left_q),
        .QN  (dff_facing_4_left_qn)
    );
    CFGDFF_X1 dff_facing_4_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_4_right_q),
        .QN  (dff_facing_4_right_qn)
    );

    // dff_facing_5: R0 and MY, facing, row 34 site 127
    CFGDFF_X1 dff_facing_5_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_5_left_q),
        .QN  (dff_facing_5_left_qn)
    );
    CFGDFF_X1 dff_facing_5_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_5_right_q),
        .QN  (dff_facing_5_right_qn)
    );

    // dff_facing_6: R0 and MY, facing, row 28 site 142
    CFGDFF_X1 dff_facing_6_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_facing_6_left_q),
        .QN  (dff_facing_6_left_qn)
    );
    CFGDFF_X1 dff_facing_6_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_facing_6_right_q),
        .QN  (dff_facing_6_right_qn)
    );

    // dff_away_0: MY and R0, back to back, row 34 site 192
    CFGDFF_X1 dff_away_0_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_0_left_q),
        .QN  (dff_away_0_left_qn)
    );
    CFGDFF_X1 dff_away_0_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_0_right_q),
        .QN  (dff_away_0_right_qn)
    );

    // dff_away_1: MY and R0, back to back, row 36 site 53
    CFGDFF_X1 dff_away_1_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_1_left_q),
        .QN  (dff_away_1_left_qn)
    );
    CFGDFF_X1 dff_away_1_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_1_right_q),
        .QN  (dff_away_1_right_qn)
    );

    // dff_away_2: MY and R0, back to back, row 36 site 131
    CFGDFF_X1 dff_away_2_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_2_left_q),
        .QN  (dff_away_2_left_qn)
    );
    CFGDFF_X1 dff_away_2_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_2_right_q),
        .QN  (dff_away_2_right_qn)
    );

    // dff_away_3: MY and R0, back to back, row 36 site 209
    CFGDFF_X1 dff_away_3_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_3_left_q),
        .QN  (dff_away_3_left_qn)
    );
    CFGDFF_X1 dff_away_3_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_3_right_q),
        .QN  (dff_away_3_right_qn)
    );

    // dff_away_4: MY and R0, back to back, row 38 site 210
    CFGDFF_X1 dff_away_4_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_4_left_q),
        .QN  (dff_away_4_left_qn)
    );
    CFGDFF_X1 dff_away_4_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_4_right_q),
        .QN  (dff_away_4_right_qn)
    );

    // dff_away_5: MY and R0, back to back, row 40 site 211
    CFGDFF_X1 dff_away_5_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_5_left_q),
        .QN  (dff_away_5_left_qn)
    );
    CFGDFF_X1 dff_away_5_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_5_right_q),
        .QN  (dff_away_5_right_qn)
    );

    // dff_away_6: MY and R0, back to back, row 30 site 226
    CFGDFF_X1 dff_away_6_left (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_away_6_left_q),
        .QN  (dff_away_6_left_qn)
    );
    CFGDFF_X1 dff_away_6_right (
        .D   (shared_d_right),
        .CLK (shared_clk),
        .Q   (dff_away_6_right_q),
        .QN  (dff_away_6_right_qn)
    );

    // dff_mux4_0: between two sg13g2_mux4_1, row 38 site 35
    sg13g2_mux4_1 dff_mux4_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (dff_mux4_0_left_x)
    );
    CFGDFF_X1 dff_mux4_0_middle (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_mux4_0_middle_q),
        .QN  (dff_mux4_0_middle_qn)
    );
    sg13g2_mux4_1 dff_mux4_0_right (
        .A1 (dff_mux4_0_middle_qn),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (dff_mux4_0_middle_q),
        .X  (dff_mux4_0_right_x)
    );

    // dff_mux4_4: between two sg13g2_mux4_1, row 40 site 39
    sg13g2_mux4_1 dff_mux4_4_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (dff_mux4_4_left_x)
    );
    CFGDFF_X1 dff_mux4_4_middle (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_mux4_4_middle_q),
        .QN  (dff_mux4_4_middle_qn)
    );
    sg13g2_mux4_1 dff_mux4_4_right (
        .A1 (dff_mux4_4_middle_qn),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (dff_mux4_4_middle_q),
        .X  (dff_mux4_4_right_x)
    );

    // dff_dlhq_1: between two sg13g2_dlhq_1, row 38 site 117
    sg13g2_dlhq_1 dff_dlhq_1_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (dff_dlhq_1_left_q)
    );
    CFGDFF_X1 dff_dlhq_1_middle (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_dlhq_1_middle_q),
        .QN  (dff_dlhq_1_middle_qn)
    );
    sg13g2_dlhq_1 dff_dlhq_1_right (
        .D    (shared_d),
        .GATE (dff_dlhq_1_middle_q),
        .Q    (dff_dlhq_1_right_q)
    );

    // dff_dlhq_5: between two sg13g2_dlhq_1, row 40 site 121
    sg13g2_dlhq_1 dff_dlhq_5_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (dff_dlhq_5_left_q)
    );
    CFGDFF_X1 dff_dlhq_5_middle (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_dlhq_5_middle_q),
        .QN  (dff_dlhq_5_middle_qn)
    );
    sg13g2_dlhq_1 dff_dlhq_5_right (
        .D    (shared_d),
        .GATE (dff_dlhq_5_middle_q),
        .Q    (dff_dlhq_5_right_q)
    );

    // dff_and2_2: between two sg13g2_and2_1, row 0 site 151
    sg13g2_and2_1 dff_and2_2_left (
        .A (shared_a0),
        .B (shared_a1),
        .X (dff_and2_2_left_x)
    );
    CFGDFF_X1 dff_and2_2_middle (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_and2_2_middle_q),
        .QN  (dff_and2_2_middle_qn)
    );
    sg13g2_and2_1 dff_and2_2_right (
        .A (shared_b1),
        .B (shared_b2),
        .X (dff_and2_2_right_x)
    );

    // dff_and2_6: between two sg13g2_and2_1, row 0 site 232
    sg13g2_and2_1 dff_and2_6_left (
        .A (shared_a0),
        .B (shared_a1),
        .X (dff_and2_6_left_x)
    );
    CFGDFF_X1 dff_and2_6_middle (
        .D   (shared_d),
        .CLK (shared_clk),
        .Q   (dff_and2_6_middle_q),
        .QN  (dff_and2_6_middle_qn)
    );
    sg13g2_and2_1 dff_and2_6_right (
        .A (shared_b1),
        .B (shared_b2),
        .X (dff_and2_6_right_x)
    );

    // ------------------------------------------------------------------------
    // MUX4C_X1 groups
    // ------------------------------------------------------------------------

    // mux_same_0: both R0, row 2 site 42
    MUX4C_X1 mux_same_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_0_left_x)
    );
    MUX4C_X1 mux_same_0_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_0_left_x),
        .X  (mux_same_0_right_x)
    );

    // mux_same_1: both R0, row 4 site 43
    MUX4C_X1 mux_same_1_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_1_left_x)
    );
    MUX4C_X1 mux_same_1_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_1_left_x),
        .X  (mux_same_1_right_x)
    );

    // mux_same_2: both R0, row 6 site 44
    MUX4C_X1 mux_same_2_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_2_left_x)
    );
    MUX4C_X1 mux_same_2_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_2_left_x),
        .X  (mux_same_2_right_x)
    );

    // mux_same_3: both R0, row 8 site 45
    MUX4C_X1 mux_same_3_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_3_left_x)
    );
    MUX4C_X1 mux_same_3_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_3_left_x),
        .X  (mux_same_3_right_x)
    );

    // mux_same_4: both R0, row 10 site 39
    MUX4C_X1 mux_same_4_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_4_left_x)
    );
    MUX4C_X1 mux_same_4_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_4_left_x),
        .X  (mux_same_4_right_x)
    );

    // mux_same_5: both R0, row 12 site 40
    MUX4C_X1 mux_same_5_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_5_left_x)
    );
    MUX4C_X1 mux_same_5_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_5_left_x),
        .X  (mux_same_5_right_x)
    );

    // mux_same_6: both R0, row 14 site 41
    MUX4C_X1 mux_same_6_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_same_6_left_x)
    );
    MUX4C_X1 mux_same_6_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_same_6_left_x),
        .X  (mux_same_6_right_x)
    );

    // mux_flipped_0: both MX, in a flipped row, row 5 site 42
    MUX4C_X1 mux_flipped_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_0_left_x)
    );
    MUX4C_X1 mux_flipped_0_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_0_left_x),
        .X  (mux_flipped_0_right_x)
    );

    // mux_flipped_1: both MX, in a flipped row, row 5 site 120
    MUX4C_X1 mux_flipped_1_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_1_left_x)
    );
    MUX4C_X1 mux_flipped_1_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_1_left_x),
        .X  (mux_flipped_1_right_x)
    );

    // mux_flipped_2: both MX, in a flipped row, row 5 site 198
    MUX4C_X1 mux_flipped_2_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_2_left_x)
    );
    MUX4C_X1 mux_flipped_2_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_2_left_x),
        .X  (mux_flipped_2_right_x)
    );

    // mux_flipped_3: both MX, in a flipped row, row 11 site 45
    MUX4C_X1 mux_flipped_3_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_3_left_x)
    );
    MUX4C_X1 mux_flipped_3_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_3_left_x),
        .X  (mux_flipped_3_right_x)
    );

    // mux_flipped_4: both MX, in a flipped row, row 11 site 123
    MUX4C_X1 mux_flipped_4_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_4_left_x)
    );
    MUX4C_X1 mux_flipped_4_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_4_left_x),
        .X  (mux_flipped_4_right_x)
    );

    // mux_flipped_5: both MX, in a flipped row, row 11 site 201
    MUX4C_X1 mux_flipped_5_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_5_left_x)
    );
    MUX4C_X1 mux_flipped_5_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_5_left_x),
        .X  (mux_flipped_5_right_x)
    );

    // mux_flipped_6: both MX, in a flipped row, row 17 site 41
    MUX4C_X1 mux_flipped_6_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_flipped_6_left_x)
    );
    MUX4C_X1 mux_flipped_6_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_flipped_6_left_x),
        .X  (mux_flipped_6_right_x)
    );

    // mux_facing_0: R0 and MY, facing, row 2 site 119
    MUX4C_X1 mux_facing_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_0_left_x)
    );
    MUX4C_X1 mux_facing_0_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_0_left_x),
        .X  (mux_facing_0_right_x)
    );

    // mux_facing_1: R0 and MY, facing, row 4 site 120
    MUX4C_X1 mux_facing_1_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_1_left_x)
    );
    MUX4C_X1 mux_facing_1_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_1_left_x),
        .X  (mux_facing_1_right_x)
    );

    // mux_facing_2: R0 and MY, facing, row 6 site 121
    MUX4C_X1 mux_facing_2_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_2_left_x)
    );
    MUX4C_X1 mux_facing_2_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_2_left_x),
        .X  (mux_facing_2_right_x)
    );

    // mux_facing_3: R0 and MY, facing, row 8 site 122
    MUX4C_X1 mux_facing_3_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_3_left_x)
    );
    MUX4C_X1 mux_facing_3_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_3_left_x),
        .X  (mux_facing_3_right_x)
    );

    // mux_facing_4: R0 and MY, facing, row 10 site 123
    MUX4C_X1 mux_facing_4_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_4_left_x)
    );
    MUX4C_X1 mux_facing_4_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_4_left_x),
        .X  (mux_facing_4_right_x)
    );

    // mux_facing_5: R0 and MY, facing, row 12 site 117
    MUX4C_X1 mux_facing_5_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_5_left_x)
    );
    MUX4C_X1 mux_facing_5_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_5_left_x),
        .X  (mux_facing_5_right_x)
    );

    // mux_facing_6: R0 and MY, facing, row 14 site 118
    MUX4C_X1 mux_facing_6_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_facing_6_left_x)
    );
    MUX4C_X1 mux_facing_6_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_facing_6_left_x),
        .X  (mux_facing_6_right_x)
    );

    // mux_away_0: MY and R0, back to back, row 2 site 196
    MUX4C_X1 mux_away_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_0_left_x)
    );
    MUX4C_X1 mux_away_0_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_0_left_x),
        .X  (mux_away_0_right_x)
    );

    // mux_away_1: MY and R0, back to back, row 4 site 197
    MUX4C_X1 mux_away_1_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_1_left_x)
    );
    MUX4C_X1 mux_away_1_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_1_left_x),
        .X  (mux_away_1_right_x)
    );

    // mux_away_2: MY and R0, back to back, row 6 site 198
    MUX4C_X1 mux_away_2_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_2_left_x)
    );
    MUX4C_X1 mux_away_2_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_2_left_x),
        .X  (mux_away_2_right_x)
    );

    // mux_away_3: MY and R0, back to back, row 8 site 199
    MUX4C_X1 mux_away_3_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_3_left_x)
    );
    MUX4C_X1 mux_away_3_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_3_left_x),
        .X  (mux_away_3_right_x)
    );

    // mux_away_4: MY and R0, back to back, row 10 site 200
    MUX4C_X1 mux_away_4_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_4_left_x)
    );
    MUX4C_X1 mux_away_4_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_4_left_x),
        .X  (mux_away_4_right_x)
    );

    // mux_away_5: MY and R0, back to back, row 12 site 201
    MUX4C_X1 mux_away_5_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_5_left_x)
    );
    MUX4C_X1 mux_away_5_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_5_left_x),
        .X  (mux_away_5_right_x)
    );

    // mux_away_6: MY and R0, back to back, row 14 site 202
    MUX4C_X1 mux_away_6_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_away_6_left_x)
    );
    MUX4C_X1 mux_away_6_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_away_6_left_x),
        .X  (mux_away_6_right_x)
    );

    // mux_mux4_0: between two sg13g2_mux4_1, row 22 site 35
    sg13g2_mux4_1 mux_mux4_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_mux4_0_left_x)
    );
    MUX4C_X1 mux_mux4_0_middle (
        .A0 (shared_a0),
        .A1 (mux_mux4_0_left_x),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_mux4_0_middle_x)
    );
    sg13g2_mux4_1 mux_mux4_0_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_mux4_0_middle_x),
        .X  (mux_mux4_0_right_x)
    );

    // mux_mux4_2: between two sg13g2_mux4_1, row 24 site 37
    sg13g2_mux4_1 mux_mux4_2_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_mux4_2_left_x)
    );
    MUX4C_X1 mux_mux4_2_middle (
        .A0 (shared_a0),
        .A1 (mux_mux4_2_left_x),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_mux4_2_middle_x)
    );
    sg13g2_mux4_1 mux_mux4_2_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (mux_mux4_2_middle_x),
        .X  (mux_mux4_2_right_x)
    );

    // mux_dlhq_4: between two sg13g2_dlhq_1, row 26 site 36
    sg13g2_dlhq_1 mux_dlhq_4_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (mux_dlhq_4_left_q)
    );
    MUX4C_X1 mux_dlhq_4_middle (
        .A0 (shared_a0),
        .A1 (mux_dlhq_4_left_q),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_dlhq_4_middle_x)
    );
    sg13g2_dlhq_1 mux_dlhq_4_right (
        .D    (mux_dlhq_4_middle_x),
        .GATE (shared_we_left),
        .Q    (mux_dlhq_4_right_q)
    );

    // mux_dlhq_6: between two sg13g2_dlhq_1, row 26 site 115
    sg13g2_dlhq_1 mux_dlhq_6_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (mux_dlhq_6_left_q)
    );
    MUX4C_X1 mux_dlhq_6_middle (
        .A0 (shared_a0),
        .A1 (mux_dlhq_6_left_q),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_dlhq_6_middle_x)
    );
    sg13g2_dlhq_1 mux_dlhq_6_right (
        .D    (mux_dlhq_6_middle_x),
        .GATE (shared_we_left),
        .Q    (mux_dlhq_6_right_q)
    );

    // mux_and2_3: between two sg13g2_and2_1, row 34 site 229
    sg13g2_and2_1 mux_and2_3_left (
        .A (shared_b1),
        .B (shared_b2),
        .X (mux_and2_3_left_x)
    );
    MUX4C_X1 mux_and2_3_middle (
        .A0 (shared_a0),
        .A1 (mux_and2_3_left_x),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_and2_3_middle_x)
    );
    sg13g2_and2_1 mux_and2_3_right (
        .A (mux_and2_3_middle_x),
        .B (shared_b3),
        .X (mux_and2_3_right_x)
    );

    // mux_and2_6: between two sg13g2_and2_1, row 28 site 36
    sg13g2_and2_1 mux_and2_6_left (
        .A (shared_b1),
        .B (shared_b2),
        .X (mux_and2_6_left_x)
    );
    MUX4C_X1 mux_and2_6_middle (
        .A0 (shared_a0),
        .A1 (mux_and2_6_left_x),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (mux_and2_6_middle_x)
    );
    sg13g2_and2_1 mux_and2_6_right (
        .A (mux_and2_6_middle_x),
        .B (shared_b3),
        .X (mux_and2_6_right_x)
    );

    // ------------------------------------------------------------------------
    // TBUFC_X2 groups
    // ------------------------------------------------------------------------

    // tbuf_same_0: both R0, row 4 site 242
    TBUFC_X2 tbuf_same_0_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_0_left_z)
    );
    TBUFC_X2 tbuf_same_0_right (
        .A  (tbuf_same_0_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_0_right_z)
    );

    // tbuf_same_1: both R0, row 44 site 117
    TBUFC_X2 tbuf_same_1_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_1_left_z)
    );
    TBUFC_X2 tbuf_same_1_right (
        .A  (tbuf_same_1_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_1_right_z)
    );

    // tbuf_same_2: both R0, row 42 site 160
    TBUFC_X2 tbuf_same_2_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_2_left_z)
    );
    TBUFC_X2 tbuf_same_2_right (
        .A  (tbuf_same_2_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_2_right_z)
    );

    // tbuf_same_3: both R0, row 46 site 35
    TBUFC_X2 tbuf_same_3_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_3_left_z)
    );
    TBUFC_X2 tbuf_same_3_right (
        .A  (tbuf_same_3_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_3_right_z)
    );

    // tbuf_same_4: both R0, row 46 site 113
    TBUFC_X2 tbuf_same_4_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_4_left_z)
    );
    TBUFC_X2 tbuf_same_4_right (
        .A  (tbuf_same_4_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_4_right_z)
    );

    // tbuf_same_5: both R0, row 44 site 198
    TBUFC_X2 tbuf_same_5_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_5_left_z)
    );
    TBUFC_X2 tbuf_same_5_right (
        .A  (tbuf_same_5_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_5_right_z)
    );

    // tbuf_same_6: both R0, row 46 site 192
    TBUFC_X2 tbuf_same_6_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_same_6_left_z)
    );
    TBUFC_X2 tbuf_same_6_right (
        .A  (tbuf_same_6_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_same_6_right_z)
    );

    // tbuf_flipped_0: both MX, in a flipped row, row 43 site 137
    TBUFC_X2 tbuf_flipped_0_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_0_left_z)
    );
    TBUFC_X2 tbuf_flipped_0_right (
        .A  (tbuf_flipped_0_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_0_right_z)
    );

    // tbuf_flipped_1: both MX, in a flipped row, row 43 site 159
    TBUFC_X2 tbuf_flipped_1_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_1_left_z)
    );
    TBUFC_X2 tbuf_flipped_1_right (
        .A  (tbuf_flipped_1_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_1_right_z)
    );

    // tbuf_flipped_2: both MX, in a flipped row, row 45 site 195
    TBUFC_X2 tbuf_flipped_2_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_2_left_z)
    );
    TBUFC_X2 tbuf_flipped_2_right (
        .A  (tbuf_flipped_2_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_2_right_z)
    );

    // tbuf_flipped_3: both MX, in a flipped row, row 41 site 35
    TBUFC_X2 tbuf_flipped_3_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_3_left_z)
    );
    TBUFC_X2 tbuf_flipped_3_right (
        .A  (tbuf_flipped_3_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_3_right_z)
    );

    // tbuf_flipped_4: both MX, in a flipped row, row 41 site 57
    TBUFC_X2 tbuf_flipped_4_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_4_left_z)
    );
    TBUFC_X2 tbuf_flipped_4_right (
        .A  (tbuf_flipped_4_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_4_right_z)
    );

    // tbuf_flipped_5: both MX, in a flipped row, row 41 site 79
    TBUFC_X2 tbuf_flipped_5_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_5_left_z)
    );
    TBUFC_X2 tbuf_flipped_5_right (
        .A  (tbuf_flipped_5_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_5_right_z)
    );

    // tbuf_flipped_6: both MX, in a flipped row, row 43 site 115
    TBUFC_X2 tbuf_flipped_6_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_flipped_6_left_z)
    );
    TBUFC_X2 tbuf_flipped_6_right (
        .A  (tbuf_flipped_6_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_flipped_6_right_z)
    );

    // tbuf_facing_0: R0 and MY, facing, row 6 site 242
    TBUFC_X2 tbuf_facing_0_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_0_left_z)
    );
    TBUFC_X2 tbuf_facing_0_right (
        .A  (tbuf_facing_0_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_0_right_z)
    );

    // tbuf_facing_1: R0 and MY, facing, row 44 site 138
    TBUFC_X2 tbuf_facing_1_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_1_left_z)
    );
    TBUFC_X2 tbuf_facing_1_right (
        .A  (tbuf_facing_1_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_1_right_z)
    );

    // tbuf_facing_2: R0 and MY, facing, row 42 site 237
    TBUFC_X2 tbuf_facing_2_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_2_left_z)
    );
    TBUFC_X2 tbuf_facing_2_right (
        .A  (tbuf_facing_2_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_2_right_z)
    );

    // tbuf_facing_3: R0 and MY, facing, row 46 site 56
    TBUFC_X2 tbuf_facing_3_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_3_left_z)
    );
    TBUFC_X2 tbuf_facing_3_right (
        .A  (tbuf_facing_3_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_3_right_z)
    );

    // tbuf_facing_4: R0 and MY, facing, row 46 site 134
    TBUFC_X2 tbuf_facing_4_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_4_left_z)
    );
    TBUFC_X2 tbuf_facing_4_right (
        .A  (tbuf_facing_4_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_4_right_z)
    );

    // tbuf_facing_5: R0 and MY, facing, row 44 site 219
    TBUFC_X2 tbuf_facing_5_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_5_left_z)
    );
    TBUFC_X2 tbuf_facing_5_right (
        .A  (tbuf_facing_5_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_5_right_z)
    );

    // tbuf_facing_6: R0 and MY, facing, row 46 site 213
    TBUFC_X2 tbuf_facing_6_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_facing_6_left_z)
    );
    TBUFC_X2 tbuf_facing_6_right (
        .A  (tbuf_facing_6_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_facing_6_right_z)
    );

    // tbuf_away_0: MY and R0, back to back, row 8 site 242
    TBUFC_X2 tbuf_away_0_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_0_left_z)
    );
    TBUFC_X2 tbuf_away_0_right (
        .A  (tbuf_away_0_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_0_right_z)
    );

    // tbuf_away_1: MY and R0, back to back, row 44 site 159
    TBUFC_X2 tbuf_away_1_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_1_left_z)
    );
    TBUFC_X2 tbuf_away_1_right (
        .A  (tbuf_away_1_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_1_right_z)
    );

    // tbuf_away_2: MY and R0, back to back, row 24 site 160
    TBUFC_X2 tbuf_away_2_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_2_left_z)
    );
    TBUFC_X2 tbuf_away_2_right (
        .A  (tbuf_away_2_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_2_right_z)
    );

    // tbuf_away_3: MY and R0, back to back, row 46 site 77
    TBUFC_X2 tbuf_away_3_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_3_left_z)
    );
    TBUFC_X2 tbuf_away_3_right (
        .A  (tbuf_away_3_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_3_right_z)
    );

    // tbuf_away_4: MY and R0, back to back, row 46 site 155
    TBUFC_X2 tbuf_away_4_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_4_left_z)
    );
    TBUFC_X2 tbuf_away_4_right (
        .A  (tbuf_away_4_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_4_right_z)
    );

    // tbuf_away_5: MY and R0, back to back, row 44 site 240
    TBUFC_X2 tbuf_away_5_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_5_left_z)
    );
    TBUFC_X2 tbuf_away_5_right (
        .A  (tbuf_away_5_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_5_right_z)
    );

    // tbuf_away_6: MY and R0, back to back, row 46 site 234
    TBUFC_X2 tbuf_away_6_left (
        .A  (shared_a0),
        .EN (shared_en_left),
        .Z  (tbuf_away_6_left_z)
    );
    TBUFC_X2 tbuf_away_6_right (
        .A  (tbuf_away_6_left_z),
        .EN (shared_en_right),
        .Z  (tbuf_away_6_right_z)
    );

    // tbuf_mux4_0: between two sg13g2_mux4_1, row 42 site 35
    sg13g2_mux4_1 tbuf_mux4_0_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (tbuf_mux4_0_left_x)
    );
    TBUFC_X2 tbuf_mux4_0_middle (
        .A  (tbuf_mux4_0_left_x),
        .EN (shared_en_left),
        .Z  (tbuf_mux4_0_middle_z)
    );
    sg13g2_mux4_1 tbuf_mux4_0_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (tbuf_mux4_0_middle_z),
        .X  (tbuf_mux4_0_right_x)
    );

    // tbuf_mux4_3: between two sg13g2_mux4_1, row 44 site 38
    sg13g2_mux4_1 tbuf_mux4_3_left (
        .A0 (shared_a0),
        .A1 (shared_a1),
        .A2 (shared_a2),
        .A3 (shared_a3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .X  (tbuf_mux4_3_left_x)
    );
    TBUFC_X2 tbuf_mux4_3_middle (
        .A  (tbuf_mux4_3_left_x),
        .EN (shared_en_left),
        .Z  (tbuf_mux4_3_middle_z)
    );
    sg13g2_mux4_1 tbuf_mux4_3_right (
        .A1 (shared_b1),
        .A2 (shared_b2),
        .A3 (shared_b3),
        .S0 (shared_s0),
        .S1 (shared_s1),
        .A0 (tbuf_mux4_3_middle_z),
        .X  (tbuf_mux4_3_right_x)
    );

    // tbuf_dlhq_5: between two sg13g2_dlhq_1, row 42 site 114
    sg13g2_dlhq_1 tbuf_dlhq_5_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (tbuf_dlhq_5_left_q)
    );
    TBUFC_X2 tbuf_dlhq_5_middle (
        .A  (tbuf_dlhq_5_left_q),
        .EN (shared_en_left),
        .Z  (tbuf_dlhq_5_middle_z)
    );
    sg13g2_dlhq_1 tbuf_dlhq_5_right (
        .D    (shared_d),
        .GATE (tbuf_dlhq_5_middle_z),
        .Q    (tbuf_dlhq_5_right_q)
    );

    // tbuf_dlhq_6: between two sg13g2_dlhq_1, row 42 site 192
    sg13g2_dlhq_1 tbuf_dlhq_6_left (
        .D    (shared_d),
        .GATE (shared_we_left),
        .Q    (tbuf_dlhq_6_left_q)
    );
    TBUFC_X2 tbuf_dlhq_6_middle (
        .A  (tbuf_dlhq_6_left_q),
        .EN (shared_en_left),
        .Z  (tbuf_dlhq_6_middle_z)
    );
    sg13g2_dlhq_1 tbuf_dlhq_6_right (
        .D    (shared_d),
        .GATE (tbuf_dlhq_6_middle_z),
        .Q    (tbuf_dlhq_6_right_q)
    );

    // tbuf_and2_1: between two sg13g2_and2_1, row 2 site 241
    sg13g2_and2_1 tbuf_and2_1_left (
        .A (shared_a0),
        .B (shared_a1),
        .X (tbuf_and2_1_left_x)
    );
    TBUFC_X2 tbuf_and2_1_middle (
        .A  (tbuf_and2_1_left_x),
        .EN (shared_en_left),
        .Z  (tbuf_and2_1_middle_z)
    );
    sg13g2_and2_1 tbuf_and2_1_right (
        .A (shared_b1),
        .B (shared_b2),
        .X (tbuf_and2_1_right_x)
    );

    // tbuf_and2_4: between two sg13g2_and2_1, row 12 site 160
    sg13g2_and2_1 tbuf_and2_4_left (
        .A (shared_a0),
        .B (shared_a1),
        .X (tbuf_and2_4_left_x)
    );
    TBUFC_X2 tbuf_and2_4_middle (
        .A  (tbuf_and2_4_left_x),
        .EN (shared_en_left),
        .Z  (tbuf_and2_4_middle_z)
    );
    sg13g2_and2_1 tbuf_and2_4_right (
        .A (shared_b1),
        .B (shared_b2),
        .X (tbuf_and2_4_right_x)
    );

endmodule
