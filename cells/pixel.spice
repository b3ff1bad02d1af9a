* pixel: 4T pixel
.subckt pixel PD VRD RG_N TX SEL COL VDDA VSS
* TX: narrow (w=0.3u) so its overlap feedthrough into fd stays ~0.1 fF; l=1u for less
* drain-induced shift of its cut-off. Open point: with its gate at VDDA, TX is still in its
* linear region when it turns off at full scale (V_TX - V_T > FD = V_R - 0.5 V), so ~45 aC
* of channel charge stays on its source/PD side and depends on FD: transfer -2.2..-3.0%
* and 0.6-2.9 LSB moved by a second pulse at full scale (benches/pixel.sp).
XTX fd TX PD VSS sg13_hv_nmos w=0.3u l=1u ng=1
* RST: PMOS (active-low RG_N) so fd is pulled all the way to VRD at every corner (V_SG = VRD
* >= 1.9 V); its rising gate couples fd up. w=0.3u l=0.45u: small overlap on fd (the step
* after reset is what the column must settle); the 30 ns edge returns its channel charge to VRD.
XRST fd RG_N VRD VDDA sg13_hv_pmos w=0.3u l=0.45u ng=1
* SF: w=5u l=0.45u, near weak inversion at 3 uA: its gm settles the 2 pF column line. With
* fd floating after reset or TX, the follower's C_gs rides on the column (fd follows col), so
* a small SF settles slowly (w=1u: 2.1 mV left 60 counts after TX; w=5u: 0.09 mV). V_GS
* 0.85 V (tt) .. 0.94 V (ss_cold) <= 1.10 V; W*L = 2.25 um^2 keeps its 1/f small after CDS;
* its gate sets most of C_FD (4.0 fF, inside 2-5 fF).
XSF sfs fd VDDA VSS sg13_hv_nmos w=5u l=0.45u ng=1
* SEL: w=6u l=0.5u, VDDA on its gate: a few mV of V_DS at 3 uA. Its on-resistance in series with
* the follower falls as the column rises and grows when hot, so a narrow SEL bends the follower's
* gain and adds to its drift: from -20 to 85 C at ss, w=2u moved the gain -1.05% at FD 2.2 V and
* -2.6% at 2.6 V, w=6u -0.69% and -1.05% (DC sweep of the follower, hand run).
XSEL COL SEL sfs VSS sg13_hv_nmos w=6u l=0.5u ng=1
.ends pixel
