* logic_cosim.inc: the logic as a d_cosim block
* RST_N must be low from t = 0 for at least two clocks: held high, the flops never leave X
* and d_cosim holds every output at 0, so no conversion starts.
.subckt serlume_logic RST_N START TRIM_MODE LONG CMP GAIN0 GAIN1 RG_N TX SEL AZ RAMP_RST STEP VRD_SEL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 NEG OVF DONE AMP_RST BYP SB SC

* input pin loads (estimated wire + gate)
CLRST  RST_N     0 5f
CLST   START     0 5f
CLTRIM TRIM_MODE 0 5f
CLLONG LONG      0 5f
CLCMP  CMP       0 5f
CLG0   GAIN0     0 5f
CLG1   GAIN1     0 5f

ABIN [CMP LONG TRIM_MODE START RST_N GAIN0 GAIN1] [d_cmp_async d_long d_trim d_start d_rstn d_gain0 d_gain1]
+ lg_adc
.model lg_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Counter clock, 100 MHz
* A digital ring (one NOR, 5 ns each way) gives ck_e, rising at 5.06 ns + k * 10 ns. No analog
* block sees the clock: an analog PULSE clock set most of a conversion's time points, since each
* of its 1260 edges is a breakpoint of the whole chain. The enable starts the ring.
VEN en_a 0 PWL(0 0 49p 0 49.1p 1.2)
AEN [en_a] [en] ck_adc
.model ck_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
AENN en en_n ck_inv
.model ck_inv d_inverter rise_delay=1p fall_delay=1p
ARING [ck_e en_n] ck_e ck_ring
.model ck_ring d_nor rise_delay=5n fall_delay=5n

* Clock pulse on forced time points
* d_cosim cannot step Icarus back, so a clock edge at a time point that ngspice rejects ends the run.
* The clock is a 21 ps pulse after each rising ck_e, and a marker bridge puts a breakpoint 10 ps
* before each of its edges.
ACKD ck_e ck_d ck_dly
.model ck_dly d_buffer rise_delay=20p fall_delay=20p
ACKN ck_d ck_dn ck_inv
ACKP [ck_e ck_dn] ck_p ck_and
.model ck_and d_and rise_delay=1p fall_delay=1p
ACKM [ck_p] [m_clk] ck_mark
.model ck_mark dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
RMCK m_clk 0 1meg
ACKC ck_p d_clk ck_buf
.model ck_buf d_buffer rise_delay=10p fall_delay=10p

* CMP sampled 6 ps before each clock edge
* The flop hands CMP over on the ring's grid, so that it reaches d_cosim on the same time point
* as the next clock edge, 6 ps before the edge at which the counter's first synchroniser flop
* takes it: the count differs only for a crossing within those 6 ps.
ACMPS d_cmp_async ck_e NULL NULL d_cmp NULL lg_cmp_flop
.model lg_cmp_flop d_dff clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

ALOGIC [d_gain1 d_gain0 d_cmp d_long d_trim d_start d_rstn d_clk]
+ [q_sc_n q_sb_n q_byp_n q_amp_n q_vrd q_step q_rr_n q_az_n q_sel q_tx q_rgn_n q_done q_ovf q_neg
+  q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0] lg_vlog
.model lg_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/serlume_logic.vvp"] delay=100p

* Edge markers
* A 100 ps bridge edge after a long time step does not converge (Timestep too small), so each output
* first drives a marker bridge, whose edge is a breakpoint, and its own bridge 50 ps later.
AMARK [q_vrd q_step q_rr_n q_az_n q_sel q_tx q_rgn_n q_done q_amp_n q_byp_n q_sb_n q_sc_n]
+ [m_vrd m_step m_rr m_az m_sel m_tx m_rgn m_done m_amp m_byp m_sb m_sc] lg_dac
RMVRD m_vrd 0 1meg
RMSTP m_step 0 1meg
RMRR m_rr 0 1meg
RMAZ m_az 0 1meg
RMSEL m_sel 0 1meg
RMTX m_tx 0 1meg
RMRGN m_rgn 0 1meg
RMDN m_done 0 1meg
RMAMP m_amp 0 1meg
RMBYP m_byp 0 1meg
RMSB m_sb 0 1meg
RMSC m_sc 0 1meg

* Output stage, 50 ps
ABFVRD q_vrd d_vrd lg_buf
ABFSTEP q_step d_step lg_buf
ABFSEL q_sel d_sel lg_buf
ABFTX q_tx d_tx lg_buf
ABFDONE q_done d_done lg_buf
ABFOVF q_ovf d_ovf lg_buf
ABFNEG q_neg d_neg lg_buf
ABFC9 q_c9 d_c9 lg_buf
ABFC8 q_c8 d_c8 lg_buf
ABFC7 q_c7 d_c7 lg_buf
ABFC6 q_c6 d_c6 lg_buf
ABFC5 q_c5 d_c5 lg_buf
ABFC4 q_c4 d_c4 lg_buf
ABFC3 q_c3 d_c3 lg_buf
ABFC2 q_c2 d_c2 lg_buf
ABFC1 q_c1 d_c1 lg_buf
ABFC0 q_c0 d_c0 lg_buf
.model lg_buf d_buffer rise_delay=50p fall_delay=50p
* RG_N, AZ, RAMP_RST, AMP_RST, BYP, SB and SC come out of the RTL inverted (benches/logic_cosim.sv)
* and are inverted back here: d_cosim gives 0 on every output before the RTL has run, so the
* operating point sees these lines at their idle level (high).
AINVRR q_rr_n d_rr lg_inv
AINVAZ q_az_n d_az lg_inv
AINVRG q_rgn_n d_rgn lg_inv
AINVAMP q_amp_n d_amp lg_inv
AINVBYP q_byp_n d_byp lg_inv
AINVSB q_sb_n d_sb lg_inv
AINVSC q_sc_n d_sc lg_inv
.model lg_inv d_inverter rise_delay=50p fall_delay=50p
* 1.2 V logic outputs
ABOUT [d_az d_step d_rr d_vrd d_done d_ovf d_neg d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [o_az o_step o_rr o_vrd o_done o_ovf o_neg o_c9 o_c8 o_c7 o_c6 o_c5 o_c4 o_c3 o_c2 o_c1 o_c0] lg_dac
* gain stage lines, to gaindrv
AGOUT [d_amp d_byp d_sb d_sc] [o_amp o_byp o_sb o_sc] lg_dac
.model lg_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
RAZ  o_az  AZ       1.5k
RSTP o_step STEP    1.5k
RRR  o_rr  RAMP_RST 1.5k
RVRD o_vrd VRD_SEL  1.5k
RDN  o_done DONE    1.5k
ROVF o_ovf OVF      1.5k
RNEG o_neg NEG      1.5k
RC9 o_c9 CODE9 1.5k
RC8 o_c8 CODE8 1.5k
RC7 o_c7 CODE7 1.5k
RC6 o_c6 CODE6 1.5k
RC5 o_c5 CODE5 1.5k
RC4 o_c4 CODE4 1.5k
RC3 o_c3 CODE3 1.5k
RC2 o_c2 CODE2 1.5k
RC1 o_c1 CODE1 1.5k
RC0 o_c0 CODE0 1.5k
RARST o_amp AMP_RST 1.5k
RBYP o_byp BYP     1.5k
RSB  o_sb  SB      1.5k
RSC  o_sc  SC      1.5k

* row driver: 0/VDDA, 30 ns edges, 1 kOhm
ARDRV [d_rgn d_tx d_sel] [o_rgn o_tx o_sel] lg_row
.model lg_row dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30n t_fall=30n
RRGN o_rgn RG_N 1k
RTX  o_tx  TX   1k
RSEL o_sel SEL  1k
.ends serlume_logic
