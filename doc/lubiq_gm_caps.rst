.. Written by make caps from build/signoff/lubiq_gm/netlists/lubiq_gm.spice, which signoff run lubiq_gm wrote with verdict PASS; generated, not edited by hand.

:Run: ``make caps``, which runs ``python3 -m measure.wirecap build/signoff/lubiq_gm/netlists/lubiq_gm.spice --report build/signoff/lubiq_gm/report.json --pair outp:outn --pair v1p:v1n --pair v2p:v2n --pair tailp:tailn --pair vra:vrb --pair fay:fby --couple v1p:outn --couple v1n:outp --couple v1p:outp --couple v1n:outn --couple v1p:v2n --couple v1n:v2p --couple v1p:v2p --couple v1n:v2n --couple v1p:v1n --couple v2p:v2n --couple outp:outn --plate build/layout/mim_plates/mim_plate_30x30.spice --command 'make caps' --rst doc/lubiq_gm_caps.rst``
:Source: ``build/signoff/lubiq_gm/netlists/lubiq_gm.spice`` from signoff run lubiq_gm, verdict PASS, on ``build/layout/lubiq_gm.gds`` sha256 c1bf0e5d30c1
:Wiring: 2344.16 fF in all over 26 nets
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
     - 136.29
     - 135.43
     - +0.63
     -
     -
   * - v1p / v1n
     - 94.67
     - 94.15
     - +0.56
     -
     -
   * - v2p / v2n
     - 118.34
     - 118.44
     - -0.08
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
     - +2.60
     -
     -
   * - fay / fby
     - 226.89
     - 145.25
     - +43.88
     - 62.66 / 63.13
     - -0.76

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
     - 196.17
   * - cmo
     - 57.33
   * - en
     - 4.52
   * - enb
     - 5.95
   * - fag
     - 35.71
   * - fay
     - 226.89
   * - fbg
     - 32.04
   * - fby
     - 145.25
   * - ib
     - 94.72
   * - nbias
     - 81.98
   * - outn
     - 135.43
   * - outp
     - 136.29
   * - sense
     - 92.52
   * - tailn
     - 10.64
   * - tailp
     - 10.77
   * - v1n
     - 94.15
   * - v1p
     - 94.67
   * - v2n
     - 118.44
   * - v2p
     - 118.34
   * - va
     - 135.81
   * - vb
     - 128.97
   * - vcm
     - 17.66
   * - vdd
     - 801.01
   * - vra
     - 8.12
   * - vrb
     - 7.91
   * - vss
     - 1897.05
