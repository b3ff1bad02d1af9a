* pd_model: pinned-photodiode bench model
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
