* Lubiq loop stability: Tian probes at every loop break in lubiq_core, codes 0 and 31, and the vcm follower
* with the banks held and released, a pin load of 0 and 10 pF, and the inputs' common mode returned to vcm or
* held by a driving stage

.include ../spice/lubiq_core.spice
.include lubiq_static.inc
.param code=0 bw_khz=500 enable=1 hold_level=0 load_sel=0
.csparam supply = {vdd}

* Input common mode, returned to vcm through the sources, or held at vcm by a
* driving stage that takes vcm at a gate and draws nothing from the pin. The
* switch is a pair of resistors, so that alter can choose it.
ecm cm_stage 0 vcm 0 1
rreturn cm_in vcm 1m
rstage cm_in cm_stage 1t
vinp inp_s cm_in dc 0
vinn inn_s cm_in dc 0

* Pin load of the driving stage, up to the 10 pF that the datasheet allows
cpin vcm 0 {1f + load_sel*10p}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Codes, probes, hold and pin load by alter, which needs no reset of the circuit
setplot const
let hi = supply
foreach code 0 31
  let level = const.hi * (floor($code/16) - 2*floor($code/32))
  alter vcode4 dc = level
  let level = const.hi * (floor($code/8) - 2*floor($code/16))
  alter vcode3 dc = level
  let level = const.hi * (floor($code/4) - 2*floor($code/8))
  alter vcode2 dc = level
  let level = const.hi * (floor($code/2) - 2*floor($code/4))
  alter vcode1 dc = level
  let level = const.hi * (floor($code/1) - 2*floor($code/2))
  alter vcode0 dc = level
  foreach loop cmbp cmlp fa1 fb1 fa2 fb2 fa3 fb3
    alter v.xcore.vlb_$loop acmag = 1
    ac dec 20 100 2g
    let va_re = real(v(xcore.lo_$loop))
    let va_im = imag(v(xcore.lo_$loop))
    let vb_re = real(v(xcore.li_$loop))
    let vb_im = imag(v(xcore.li_$loop))
    wrdata v$code$loop va_re va_im vb_re vb_im
    destroy all
    alter v.xcore.vlb_$loop acmag = 0
    alter i.xcore.ilb_$loop acmag = 1
    ac dec 20 100 2g
    let i_re = real(-i(v.xcore.vlb_$loop))
    let i_im = imag(-i(v.xcore.vlb_$loop))
    wrdata i$code$loop i_re i_im
    destroy all
    alter i.xcore.ilb_$loop acmag = 0
  end
end

* vcm follower at code 16
alter vcode4 dc = const.hi
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
foreach drive 0 1
  let ohms = 1m + $drive * 1t
  alter rreturn = ohms
  let ohms = 1m + (1 - $drive) * 1t
  alter rstage = ohms
  foreach hold 0 1
    let level = const.hi * $hold
    alter vhold dc = level
    foreach load 0 1
      let farads = 1f + $load * 10p
      alter cpin = farads
      alter v.xcore.vlb_vcm acmag = 1
      ac dec 20 100 2g
      let va_re = real(v(vcm))
      let va_im = imag(v(vcm))
      let vb_re = real(v(xcore.li_vcm))
      let vb_im = imag(v(xcore.li_vcm))
      wrdata v$drive$hold$load va_re va_im vb_re vb_im
      destroy all
      alter v.xcore.vlb_vcm acmag = 0
      alter i.xcore.ilb_vcm acmag = 1
      ac dec 20 100 2g
      let i_re = real(-i(v.xcore.vlb_vcm))
      let i_im = imag(-i(v.xcore.vlb_vcm))
      wrdata i$drive$hold$load i_re i_im
      destroy all
      alter i.xcore.ilb_vcm acmag = 0
    end
  end
end
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
