* Lubiq loop stability: Tian probes at every loop break in lubiq_core, codes 0 and 31, and the vcm follower
* with the banks held and released and a pin load of 0 and 10 pF

.include ../spice/lubiq_core.spice
.include lubiq_static.inc
.param code=0 bw_khz=500 enable=1 hold_level=0 load_sel=0

vinp inp_s vcm dc 0
vinn inn_s vcm dc 0

* Pin load of the driving stage, up to the 10 pF that the datasheet allows
cpin vcm 0 {1f + load_sel*10p}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 31
  alterparam code = $code
  foreach loop cmbp cmlp fa1 fb1 fa2 fb2 fa3 fb3
    alterparam lbv_$loop = 1
    reset
    ac dec 20 100 2g
    let va_re = real(v(xcore.lo_$loop))
    let va_im = imag(v(xcore.lo_$loop))
    let vb_re = real(v(xcore.li_$loop))
    let vb_im = imag(v(xcore.li_$loop))
    wrdata v$code$loop va_re va_im vb_re vb_im
    destroy all
    alterparam lbv_$loop = 0
    alterparam lbi_$loop = 1
    reset
    ac dec 20 100 2g
    let i_re = real(-i(v.xcore.vlb_$loop))
    let i_im = imag(-i(v.xcore.vlb_$loop))
    wrdata i$code$loop i_re i_im
    destroy all
    alterparam lbi_$loop = 0
  end
end
alterparam code = 16
foreach hold 0 1
  alterparam hold_level = $hold
  foreach load 0 1
    alterparam load_sel = $load
    alterparam lbv_vcm = 1
    reset
    ac dec 20 100 2g
    let va_re = real(v(vcm))
    let va_im = imag(v(vcm))
    let vb_re = real(v(xcore.li_vcm))
    let vb_im = imag(v(xcore.li_vcm))
    wrdata v$hold$load va_re va_im vb_re vb_im
    destroy all
    alterparam lbv_vcm = 0
    alterparam lbi_vcm = 1
    reset
    ac dec 20 100 2g
    let i_re = real(-i(v.xcore.vlb_vcm))
    let i_im = imag(-i(v.xcore.vlb_vcm))
    wrdata i$hold$load i_re i_im
    destroy all
    alterparam lbi_vcm = 0
  end
end
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
