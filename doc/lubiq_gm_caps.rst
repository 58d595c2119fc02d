.. Written by make caps from build/signoff/lubiq_gm/netlists/lubiq_gm.spice, which signoff run lubiq_gm wrote with verdict PASS; generated, not edited by hand.

:Run: ``make caps``, which runs ``python3 -m measure.wirecap build/signoff/lubiq_gm/netlists/lubiq_gm.spice --report build/signoff/lubiq_gm/report.json --pair outp:outn --pair v1p:v1n --pair v2p:v2n --pair tailp:tailn --pair vra:vrb --pair fay:fby --couple v1p:outn --couple v1n:outp --couple v1p:outp --couple v1n:outn --couple v1p:v2n --couple v1n:v2p --couple v1p:v2p --couple v1n:v2n --couple v1p:v1n --couple v2p:v2n --couple outp:outn --plate build/layout/mim_plates/mim_plate_30x30.spice --command 'make caps' --rst doc/lubiq_gm_caps.rst``
:Source: ``build/signoff/lubiq_gm/netlists/lubiq_gm.spice`` from signoff run lubiq_gm, verdict PASS, on ``build/layout/lubiq_gm.gds`` sha256 5632fec0887a
:Wiring: 2504.03 fF in all over 27 nets
:MIM plate: 82.11 fF for each 30 x 30 um sky130_fd_pr__cap_mim_m3_1
:Plates from: ``build/layout/mim_plates/mim_plate_30x30.spice``

.. list-table:: Pairs of lubiq_gm, extracted wiring capacitance
   :header-rows: 1

   * - Pair
     - First (fF)
     - Second (fF)
     - Mismatch (%)
     - Less MIM plates (fF)
     - Mismatch less plates (%)
   * - outp / outn
     - 137.56
     - 136.69
     - +0.64
     -
     -
   * - v1p / v1n
     - 94.84
     - 94.37
     - +0.49
     -
     -
   * - v2p / v2n
     - 118.53
     - 118.54
     - -0.01
     -
     -
   * - tailp / tailn
     - 10.77
     - 10.64
     - +1.19
     -
     -
   * - vra / vrb
     - 8.12
     - 7.91
     - +2.62
     -
     -
   * - fay / fby
     - 231.60
     - 148.29
     - +43.86
     - 67.37 / 66.17
     - +1.79

.. list-table:: Couplings of lubiq_gm
   :header-rows: 1

   * - Nets
     - Coupling (fF)
   * - v1p / outn
     - 1.571
   * - v1n / outp
     - 1.581
   * - v1p / outp
     - 1.567
   * - v1n / outn
     - 1.585
   * - v1p / v2n
     - 0.511
   * - v1n / v2p
     - 0.631
   * - v1p / v2p
     - 0.683
   * - v1n / v2n
     - 0.692
   * - v1p / v1n
     - 0.525
   * - v2p / v2n
     - 0.578
   * - outp / outn
     - 0.698

.. list-table:: Net totals of lubiq_gm
   :header-rows: 1

   * - Net
     - Total (fF)
   * - cmi
     - 198.06
   * - cmo
     - 60.42
   * - en
     - 4.52
   * - enb
     - 6.12
   * - fag
     - 84.21
   * - fas
     - 150.90
   * - fay
     - 231.60
   * - fbg
     - 35.10
   * - fby
     - 148.29
   * - ib
     - 102.94
   * - nbias
     - 89.17
   * - outn
     - 136.69
   * - outp
     - 137.56
   * - sense
     - 96.91
   * - tailn
     - 10.64
   * - tailp
     - 10.77
   * - v1n
     - 94.37
   * - v1p
     - 94.84
   * - v2n
     - 118.54
   * - v2p
     - 118.53
   * - va
     - 144.13
   * - vb
     - 130.22
   * - vcm
     - 17.66
   * - vdd
     - 810.84
   * - vra
     - 8.12
   * - vrb
     - 7.91
   * - vss
     - 1958.99
