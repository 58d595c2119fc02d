* lubiq_core: three transconductors, four banks, bias and DAC

* Loop-break probes. Each pair of loop-break pins (lo_X the loop output, li_X
* its input) is joined through a zero-volt source, with a current source beside
* it that injects nothing. Only the stability benches set these to one, one at a
* time, for the Tian probe runs.
.param lbv_cmbp=0 lbi_cmbp=0 lbv_cmlp=0 lbi_cmlp=0
.param lbv_fa1=0 lbi_fa1=0 lbv_fb1=0 lbi_fb1=0
.param lbv_fa2=0 lbi_fa2=0 lbv_fb2=0 lbi_fb2=0
.param lbv_fa3=0 lbi_fa3=0 lbv_fb3=0 lbi_fb3=0
.param lbv_vcm=0 lbi_vcm=0

.subckt lubiq_core inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] wide hold en vdd vss

* Control complements
xienb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_2
xiholdb hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_2

* Bias and tuning DAC
xbias en enb ib1 ib2 ib3 ibd vdd vss lubiq_bias
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm li_vcm hold vdd vss lubiq_dac

* G1: input and LP feedback into BP
xg1 inp inn outp outn bpp bpn vra vrb vcm lo_cmbp li_cmbp lo_fa1 li_fa1 lo_fb1 li_fb1 ib1 en enb vdd vss lubiq_gm

* G2: BP into LP, both inputs on BP for 2G
xg2 bpp bpn bpn bpp outp outn vra vrb vcm lo_cmlp li_cmlp lo_fa2 li_fa2 lo_fb2 li_fb2 ib2 en enb vdd vss lubiq_gm

* G3: BP damping, output crossed onto BP
xg3 bpp bpn bpn bpp bpn bpp vra vrb vcm lo_cmbp li_cmbp lo_fa3 li_fa3 lo_fb3 li_fb3 ib3 en enb vdd vss lubiq_gm

* Banks, one per node side
xcbpp bpp vcm wide hold holdb vdd vss lubiq_cap_bp
xcbpn bpn vcm wide hold holdb vdd vss lubiq_cap_bp
xclpp outp vcm wide hold holdb vdd vss lubiq_cap_lp
xclpn outn vcm wide hold holdb vdd vss lubiq_cap_lp

* Common-mode loops: one per integrator, G1 and G3 share the BP loop
vlb_cmbp li_cmbp lo_cmbp dc 0 ac {lbv_cmbp}
ilb_cmbp 0 lo_cmbp dc 0 ac {lbi_cmbp}
vlb_cmlp li_cmlp lo_cmlp dc 0 ac {lbv_cmlp}
ilb_cmlp 0 lo_cmlp dc 0 ac {lbi_cmlp}

* Follower loops, Va and Vb of each cell
vlb_fa1 li_fa1 lo_fa1 dc 0 ac {lbv_fa1}
ilb_fa1 0 lo_fa1 dc 0 ac {lbi_fa1}
vlb_fb1 li_fb1 lo_fb1 dc 0 ac {lbv_fb1}
ilb_fb1 0 lo_fb1 dc 0 ac {lbi_fb1}
vlb_fa2 li_fa2 lo_fa2 dc 0 ac {lbv_fa2}
ilb_fa2 0 lo_fa2 dc 0 ac {lbi_fa2}
vlb_fb2 li_fb2 lo_fb2 dc 0 ac {lbv_fb2}
ilb_fb2 0 lo_fb2 dc 0 ac {lbi_fb2}
vlb_fa3 li_fa3 lo_fa3 dc 0 ac {lbv_fa3}
ilb_fa3 0 lo_fa3 dc 0 ac {lbi_fa3}
vlb_fb3 li_fb3 lo_fb3 dc 0 ac {lbv_fb3}
ilb_fb3 0 lo_fb3 dc 0 ac {lbi_fb3}

* vcm follower, unity feedback
vlb_vcm li_vcm vcm dc 0 ac {lbv_vcm}
ilb_vcm 0 vcm dc 0 ac {lbi_vcm}

.ends lubiq_core
