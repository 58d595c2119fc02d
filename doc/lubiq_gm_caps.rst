.. Written by make caps from build/signoff/lubiq_gm/netlists/lubiq_gm.spice, which signoff run lubiq_gm wrote with verdict PASS; generated, not edited by hand.

:Run: ``make caps``, which runs ``python3 -m measure.wirecap build/signoff/lubiq_gm/netlists/lubiq_gm.spice --report build/signoff/lubiq_gm/report.json --pair outp:outn --pair v1p:v1n --pair v2p:v2n --pair tailp:tailn --pair vra:vrb --pair fay:fby --couple v1p:outn --couple v1n:outp --couple v1p:outp --couple v1n:outn --couple v1p:v2n --couple v1n:v2p --couple v1p:v2p --couple v1n:v2n --couple v1p:v1n --couple v2p:v2n --couple outp:outn --plate build/layout/mim_plates/mim_plate_30x30.spice --command 'make caps' --rst doc/lubiq_gm_caps.rst``
:Source: ``build/signoff/lubiq_gm/netlists/lubiq_gm.spice`` from signoff run lubiq_gm, verdict PASS, on ``build/layout/lubiq_gm.gds`` sha256 97358fc076db
:Wiring: 1923.89 fF in all over 26 nets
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
     - 122.28
     - 120.79
     - +1.23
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
     - 7.62
     - 7.32
     - +3.93
     -
     -
   * - fay / fby
     - 218.39
     - 136.15
     - +46.39
     - 54.16 / 54.04
     - +0.23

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
     - 0.839

.. list-table:: Net totals of lubiq_gm
   :header-rows: 1

   * - Net
     - Total (fF)
   * - cmi
     - 165.34
   * - cmo
     - 47.22
   * - en
     - 4.60
   * - enb
     - 5.44
   * - fag
     - 33.59
   * - fay
     - 218.39
   * - fbg
     - 30.46
   * - fby
     - 136.15
   * - ib
     - 55.93
   * - nbias
     - 66.88
   * - outn
     - 120.79
   * - outp
     - 122.28
   * - sense
     - 70.52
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
     - 145.12
   * - vb
     - 82.06
   * - vcm
     - 17.05
   * - vdd
     - 601.06
   * - vra
     - 7.62
   * - vrb
     - 7.32
   * - vss
     - 1557.18
