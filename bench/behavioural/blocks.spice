* ----------------------------------------------------------------------------
* blocks.spice : behavioural oscillator, dividers, PFD and pump
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- logic models
* XSPICE defaults are 1 ns delays and edges, so every model sets its own.
.model bridge_in  adc_bridge (in_low=0.899 in_high=0.901 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15
+                             t_rise=20e-12 t_fall=20e-12)
.model flop       d_dff      (clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12
+                             rise_delay=5e-12 fall_delay=5e-12 ic=0)
.model gate_and   d_and      (rise_delay=200e-12 fall_delay=20e-12 input_load=1e-15)
.model gate_nor   d_nor      (rise_delay=5e-12 fall_delay=5e-12 input_load=1e-15)
.model tie_high   d_pullup   (load=1e-15)

* ---------------------------------------------------------------- oscillator
* Phase in cycles is the voltage on a 1 pF integrator, so the charging
* current is 1 pF times the frequency. The start phase is set by .ic on
* node phase of the instance.
.subckt bvco vctrl out vdd vss params: f0=2.0e9 v0=0.85 kvco=75e6
Bfreq  vss phase I = 1e-12*({f0} + {kvco}*(V(vctrl) - {v0}))
Cphase phase vss 1e-12
Rphase phase vss 1e15
Bout   out vss V = V(vdd,vss)*(0.5 + 0.5*sin(2*pi*V(phase,vss)))
.ends bvco

* ---------------------------------------------------------------- divide by 4
* Two-stage Johnson counter, q lags i by one input cycle.
.subckt bdiv4 clk i q
Aclk  [clk] [clk_d] bridge_in
Afirst  q_nd clk_d null null i_d null flop
Asecond i_d  clk_d null null q_d q_nd flop
Aout  [i_d q_d] [i q] bridge_out
.ends bdiv4

* ---------------------------------------------------------------- divide by 5
* Three-stage shift register with NOR feedback: 000 100 110 011 001.
.subckt bdiv5 clk fb
Aclk    [clk] [clk_d] bridge_in
Afirst  next  clk_d null null first  null flop
Asecond first clk_d null null second null flop
Athird  second clk_d null null third null flop
Afeed   [second third] next gate_nor
Aout    [first] [fb] bridge_out
.ends bdiv5

* ---------------------------------------------------------------- PFD
* Tristate PFD, the AND gate sets the 200 ps reset delay.
.subckt bpfd ref fb up dn
Aone    one tie_high
Ain     [ref fb] [ref_d fb_d] bridge_in
Aup     one ref_d null reset up_d null flop
Adn     one fb_d  null reset dn_d null flop
Areset  [up_d dn_d] reset gate_and
Aout    [up_d dn_d] [up dn] bridge_out
.ends bpfd

* ---------------------------------------------------------------- pump
* Up sources icp into vctrl, dn sinks it.
.subckt bcp up dn vctrl vdd vss params: icp=880e-6
Bpump vss vctrl I = {icp}*(V(up,vss) - V(dn,vss))/V(vdd,vss)
.ends bcp
