* Lubiq loop stability: Tian probes at every loop break in lubiq_core, codes 0 and 31

.include ../spice/lubiq_core.spice
.include lubiq_static.inc
.param code=0 bw_khz=500 enable=1 hold_level=0

vinp inp_s vcm dc 0
vinn inn_s vcm dc 0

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
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
