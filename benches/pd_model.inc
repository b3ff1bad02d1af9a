* pd_model: pinned-photodiode BENCH model (not IP) for the Serlume pixel's PD port.
* Ports: PD (the photodiode's node: the transfer gate's source), TXG (the transfer gate's line,
*        read only: it opens the barrier), VSS.
* Parameters: iph = photocurrent during the exposure window [tstart, tstart + texp];
*             the photo-charge is Q_ph = iph * texp.
* Elements and equations (v_pd = v(PD), v_w = v(w); w is the PD's charge well):
*   well capacitance  C_PD = 10 fF, linear, on node w; the well is empty at v_w = V_PIN
*                     (1.2 V) and holds Q = C_PD * (V_PIN - v_w) of photo-electrons below it.
*   photocurrent      i_ph(t) = iph inside the window, else 0; fills the well (lowers v_w).
*   transfer path     i(PD -> w) = G * s(v_tx) * max(0, min(v_pd, V_PIN) - v_w),  G = 1 uS
*                     s(v_tx) = min(1, max(0, (v_tx - 1.5 V) / 1 V)): the transfer gate's
*                     barrier over the well, open from TX = 1.5 V, fully at 2.5 V (a bench
*                     simplification of the pinned diode's potential barrier under TX).
*                     Electrons leave the well only while TX is high and the PD node above the
*                     well, and only until the well is empty (v_w = V_PIN): above V_PIN its
*                     capacitance has collapsed. Nothing flows back (max(0, .)), so the
*                     transfer is complete and one-directional: TX's turn-off coupling can
*                     dip the PD node but cannot put charge into an empty well.
*   PD node           C_RES = 0.1 fF (the depleted diode) besides TX's own junction;
*                     DC-defined at v_pd0 (default V_PIN - 1 V) through 10 TOhm. The TX
*                     transistor's source junction and C_RES are a capacitance that a real
*                     pinned photodiode does not have (its n-region is depleted): a bench
*                     pulses TX once with the reset before the signal (the shutter), which
*                     leaves this node where every frame's transfer leaves it; without that
*                     pulse the first TX shares FD's charge with it (65 mV at FD).
*   DC of the well    V_PIN through 10 TOhm: empty at DC (< 0.05% of Q_ph leaks in 2 us).
.subckt pd_model PD TXG VSS iph=0.36n texp=1u tstart=10n v_pd0=0.2
.param c_pd=10f v_pin=1.2 g_x=1u c_res=0.1f
Cw w VSS {c_pd}
Iph w VSS PULSE(0 {iph} {tstart} 1n 1n {texp} 1)
Bx PD w I = {g_x}*min(1, max(0, (v(TXG,VSS) - 1.5)/1))*max(0, min(v(PD,VSS), {v_pin}) - v(w,VSS))
Cres PD VSS {c_res}
Vpin pin VSS {v_pin}
Rw w pin 10T
Vlow pl VSS {v_pd0}
Rpd PD pl 10T
.ends pd_model
