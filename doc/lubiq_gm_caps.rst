.. Written by make caps from build/signoff/lubiq_gm/netlists/lubiq_gm.spice, which signoff run lubiq_gm wrote with verdict PASS; generated, not edited by hand.

:Run: ``make caps``, which runs ``python3 -m measure.wirecap build/signoff/lubiq_gm/netlists/lubiq_gm.spice --report build/signoff/lubiq_gm/report.json --pair outp:outn --pair v1p:v1n --pair v2p:v2n --pair tailp:tailn --pair vra:vrb --pair fay:fby --couple v1p:outn --couple v1n:outp --couple v1p:outp --couple v1n:outn --couple v1p:v2n --couple v1n:v2p --couple v1p:v2p --couple v1n:v2n --couple v1p:v1n --couple v2p:v2n --couple outp:outn --plate build/layout/mim_plates/mim_plate_30x30.spice --command 'make caps' --rst doc/lubiq_gm_caps.rst``
:Source: ``build/signoff/lubiq_gm/netlists/lubiq_gm.spice`` from signoff run lubiq_gm, verdict PASS, on ``build/layout/lubiq_gm.gds`` sha256 b9ef26c67fde
:Wiring: 1930.56 fF in all over 26 nets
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
     - 123.01
     - 121.52
     - +1.22
     -
     -
   * - v1p / v1n
     - 68.18
     - 68.11
     - +0.10
     -
     -
   * - v2p / v2n
     - 97.79
     - 97.48
     - +0.32
     -
     -
   * - tailp / tailn
     - 10.67
     - 10.55
     - +1.12
     -
     -
   * - vra / vrb
     - 7.95
     - 7.58
     - +4.82
     -
     -
   * - fay / fby
     - 218.37
     - 136.18
     - +46.37
     - 54.14 / 54.06
     - +0.15

.. list-table:: Couplings of lubiq_gm
   :header-rows: 1

   * - Nets
     - Coupling (fF)
   * - v1p / outn
     - 1.590
   * - v1n / outp
     - 1.572
   * - v1p / outp
     - 1.562
   * - v1n / outn
     - 1.594
   * - v1p / v2n
     - 0.275
   * - v1n / v2p
     - 0.234
   * - v1p / v2p
     - 0.209
   * - v1n / v2n
     - 0.414
   * - v1p / v1n
     - 0.848
   * - v2p / v2n
     - 0.934
   * - outp / outn
     - 0.860

.. list-table:: Net totals of lubiq_gm
   :header-rows: 1

   * - Net
     - Total (fF)
   * - cmi
     - 165.61
   * - cmo
     - 47.61
   * - en
     - 4.60
   * - enb
     - 5.77
   * - fag
     - 34.88
   * - fay
     - 218.37
   * - fbg
     - 31.02
   * - fby
     - 136.18
   * - ib
     - 55.93
   * - nbias
     - 67.66
   * - outn
     - 121.52
   * - outp
     - 123.01
   * - sense
     - 70.91
   * - tailn
     - 10.55
   * - tailp
     - 10.67
   * - v1n
     - 68.11
   * - v1p
     - 68.18
   * - v2n
     - 97.48
   * - v2p
     - 97.79
   * - va
     - 146.38
   * - vb
     - 82.06
   * - vcm
     - 17.66
   * - vdd
     - 601.06
   * - vra
     - 7.95
   * - vrb
     - 7.58
   * - vss
     - 1562.58
