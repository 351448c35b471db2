* ----------------------------------------------------------------------------
* pll.spice : behavioural PLL from a 100 ps late start
* ----------------------------------------------------------------------------
.include blocks.spice

* ---------------------------------------------------------------- supply
Vdd vdd 0 1.8
Vss vss 0 0

* ---------------------------------------------------------------- reference
* The 322 ps delay puts the first reference edge 100 ps ahead of the first
* feedback edge, which is set by the oscillator start phase and the reset
* states of the dividers.
Vref ref_src 0 pulse(0 1.8 322p 50p 50p 4.95n 10n)
Rref ref_src ref 50
Cref ref     0   20f

* ---------------------------------------------------------------- loop
Xpfd  ref fb up dn             bpfd
Xcp   up dn vctrl vdd vss      bcp  icp=880e-6
Rzero vctrl zero               4.65k
C1    zero  0                  78.4p
C2    vctrl 0                  1.0p
Xvco  vctrl out vdd vss        bvco f0=2.0e9 v0=0.85 kvco=75e6
Xdiv4 out i q                  bdiv4
Xdiv5 i fb                     bdiv5

* ---------------------------------------------------------------- loads
Ci  i  0 5f
Cq  q  0 5f
Cfb fb 0 5f

* ---------------------------------------------------------------- start
* The oscillator starts at the crest of its output so the first divider
* clock is a whole edge.
.ic v(vctrl)=0.85 v(zero)=0.85 v(xvco.phase)=0.25

* ---------------------------------------------------------------- run
* adc_bridge sees the oscillator only at accepted time points, so each
* divider edge can be late by up to one step. The 1 ps step limit keeps
* that under 1 ps, and halving it doubles the run time.
.tran 1p 2u 0 1p
