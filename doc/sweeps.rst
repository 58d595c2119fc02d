Datasheet sweeps
================

Three sweeps of the transistor-level filter that the datasheet's single-point
rows do not show: THD against input level, the cutoff at a fixed code against
supply, and a figure of merit built from them and from the power and noise
rows. They run outside CI as make targets, and each writes its table (and
plot) into ``doc/`` with the run that made it, so a rerun on a new revision is
one command::

   make sweeps          # all three: sweep-supply, then sweep-thd and sweep-fom

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Writes
   * - ``make sweep-thd``
     - bench ``thd_level`` of ``benches/sweeps.toml`` at typical, 500 kHz
       range, at 0.2, 0.4, 0.6, 0.8 and 1.0 Vpp differential
     - ``doc/sweep_thd.rst``, ``doc/sweep_thd.png``
   * - ``make sweep-supply``
     - at each corner the trim bench of ``signoff/lubiq.toml``, then bench
       ``supply_cutoff`` on both ranges at 1.62, 1.71, 1.80, 1.89 and 1.98 V
     - ``doc/sweep_supply.rst``, ``doc/sweep_supply.png``
   * - ``make sweep-fom``
     - ``make sweep-thd``, then the power and noise benches of
       ``signoff/lubiq.toml`` at typical
     - ``doc/sweep_fom.rst``

The runs go to ``build/sweeps/``, one ``signoff sim`` output folder each, and
each signoff command runs at most two simulations at once (``SWEEP_JOBS``), so
make itself is run without ``-j``. ``benches/sweeps.toml`` includes
``signoff/lubiq.toml`` and adds the two benches and no rows; it stays out of
``signoff/`` because CI signs off every configuration there, and nothing in it
is judged. The tables are written by ``scripts/sweep_tables.py`` and the plots
by ``scripts/plot_sweeps.py``, from the figures that each run printed. A
missing run, a missing figure, a run at another level, supply, code or range
than the one asked for, or a failed simulation stops the target with an error
and writes no table.

On the runs recorded below (two simulations at a time on an 8-core machine
that was running a whole sign-off at the same time), the simulations of
``make sweep-thd`` took 360 s, those of ``make sweep-supply`` 511 s and the
power and noise runs of ``make sweep-fom`` 105 s after its THD sweep.

THD against level
-----------------

``benches/thd_level.py`` takes the level from ``--at vpp=V`` (its
``SIGNOFF_VPP``), sets the thd bench's source amplitude to a quarter of it (each
side swings by +-vpp/4), and runs the thd bench's own ``main``: the trim search
over all 32 codes at the corner, then one transient of 10 us and two periods of
the 100 kHz tone, with THD from the 2nd to the 7th harmonic over the last two
periods (``measure/spectrum.py``). It then reads the same waveform for HD2 and
HD3 alone, and prints the level that the sources applied, which the table
checks against the level asked for. The gain is the differential output over
the differential source at 100 kHz, so it includes the 1 kOhm source resistors.

.. include:: sweep_thd.rst

.. figure:: sweep_thd.png

   THD, HD3 and HD2 against the differential input level at typical, trimmed,
   500 kHz range; the grey line is -40 dBc. Made by ``make sweep-thd``.

Cutoff against supply
---------------------

At each corner the trim bench runs at the corner's own supply and gives the
code of each range. ``benches/supply_cutoff.py`` then runs the trim search's AC
testbench at that code at each supply given with ``--at vdd=V``, with the code
from ``--at trim_code=N`` and the range from ``--at bw_khz=K``. signoff sets
``vdd`` in the run's header, and every supply and logic-level pin of
``benches/lubiq_static.inc`` and ``benches/lubiq_pins.inc`` (vdd, en, wide,
hold and the five code pins) is written as ``{vdd}`` or a multiple of it, so
they all move together. The code is a parameter of the deck, not an
``alter`` at a fixed voltage, so its pins follow the supply too. The process,
temperature and passives stay those of the corner. The table checks that the
run at the corner's own supply gives the trim's cutoff at that code again
(within 0.1 %), and gives each cutoff as its change from that value.

.. include:: sweep_supply.rst

.. figure:: sweep_supply.png

   -3 dB frequency at the code trimmed at each corner's own supply, against
   supply, as a change from its value at that supply; solid lines with dots
   the 500 kHz range, dashed lines with open squares the 1 MHz range. Made by
   ``make sweep-supply``.

Figure of merit
---------------

.. math::

   \mathrm{FOM} = \frac{P}{N \, f_c \, \mathrm{DR}}

with

- P the analog supply power of the row power: typical, 1 MHz range, after
  ready, at the code that the power bench fixes;
- N = 2, the order of the filter;
- f\ :sub:`c` the -3 dB frequency on the 500 kHz range at the code trimmed at
  typical, from the AC of the noise bench's own trim search, so at the same
  code as the noise;
- DR the dynamic range as a power ratio, (V\ :sub:`top` / V\ :sub:`n,in`)\ :sup:`2`:
  V\ :sub:`top` is the differential input (rms) at which THD reaches -40 dBc,
  interpolated linearly in dB of level between the two levels of the THD
  sweep around the first crossing (or the largest level measured, said so in
  the table, if THD stays below -40 dBc), and V\ :sub:`n,in` is the
  differential output noise of the row noise (500 kHz range, trimmed,
  1 kHz to 1 MHz) divided by the passband gain, the gain of the same AC at its
  lowest frequency.

DR in dB is 10 log\ :sub:`10` of that ratio. The arithmetic is in
``measure/sweeps.py`` and tested in ``tests/test_sweeps.py``. The power and
noise come from ``signoff sim`` runs of their benches; after a whole
``signoff run signoff/lubiq.toml``, ``scripts/sweep_tables.py fom`` can take
both from ``build/signoff/lubiq`` instead, since that run leaves the same
``spec/values.csv`` and run folders.

.. include:: sweep_fom.rst

The power row runs on the 1 MHz range at a fixed code, and the noise, THD and
cutoff on the 500 kHz range at the trimmed code, so P is not measured at the
operating point of the other three inputs. The power on the 500 kHz range at
the trimmed code, the 1 MHz range's dynamic range and any corner other than
typical were not run for the figure of merit.
