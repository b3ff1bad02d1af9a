* logic_power: the counter's synthesised netlist at 100 MHz
* netlist from flow/synth_counter.sh (not committed)
.include ../build/rtl/counter_syn.spice
* the kit's cells: signoff drops this line (matched by the file name) and supplies the cells used
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDDD vddd 0 {vddd}
* 100 MHz clock, rising edges at 5 ns + k*10 ns, 100 ps edges, 100 Ohm source (a clock buffer)
VCLK clk_s 0 PULSE(0 {vddd} 5n 100p 100p 4.9n 10n)
RCLK clk_s clk 100
* control: reset released at 20 ns; counting enabled from 50 ns, down for 40 counts (the reset
* ramp), then up for the rest; CMP never rises (the count runs the whole window), and the signal
* ramp's last count lies beyond the run. 1 kOhm sources, changes midway between clock edges.
VRST rst_s 0 PWL(0 0 20n 0 20.2n {vddd})
RRST rst_s rst_n 1k
VEN en_s 0 PWL(0 0 50n 0 50.2n {vddd})
REN en_s en 1k
VDN dn_s 0 PWL(0 0 50n 0 50.2n {vddd} 450n {vddd} 450.2n 0)
RDN dn_s dn 1k
VLAST last_s 0 0
RLAST last_s last 1k
VCLR clr_s 0 0
RCLR clr_s clr 1k
VBL bl_s 0 0
RBL bl_s blank 1k
VCMP cmp_s 0 0
RCMP cmp_s cmp 1k

XCNT clk rst_n clr en dn last blank cmp code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8
+ code_9 neg ovf vddd 0 counter

* output loads: readout wires and the next stage's pins (estimated)
CL0 code_0 0 5f
CL1 code_1 0 5f
CL2 code_2 0 5f
CL3 code_3 0 5f
CL4 code_4 0 5f
CL5 code_5 0 5f
CL6 code_6 0 5f
CL7 code_7 0 5f
CL8 code_8 0 5f
CL9 code_9 0 5f
CLN neg 0 5f
CLO ovf 0 5f

.control
save i(VDDD) v(vddd)
tran 0.1n 1.15u 0 0.5n
* mean supply current over a 1 us window (100 clocks: 30 down, 70 up), by the trapezoidal
* integral of the current inside the window (no .meas, so no stray figures)
let win = (time ge 145n) * (time le 1145n)
let q = integ(i(VDDD) * win)
let n = length(time) - 1
let p_uw = -q[n] / 1u * v(vddd)[n] * 1e6
echo "counter_power_uw = $&p_uw"
.endc
.end
