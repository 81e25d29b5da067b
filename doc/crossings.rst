Crossings
=========

The crossings are the corners that the specification's ranges allow beyond the three sign-off
corners. We run each block's shortest testbench once at each of them, outside CI, with

::

    make crossings

which builds and extracts the OTA, then runs ``signoff sim crossings/crossings.toml`` for the
gain, aol, ac, loop, power and headroom testbenches at the four process crossings, and the cmrr
testbench at tt with the inverting side's input junction areas scaled by 1.02
(``python3 -m mbf.crossings`` writes that copy of the merged extraction, and ``-D merged=`` points
the run at it). ``crossings/crossings.toml`` includes ``signoff/channel.toml`` and adds the
corners, so it is not one of the configurations that CI runs. Every figure below is from that run,
with the OTA extracted from its layout and the other blocks from their schematics. The run's own
table labels every row "on the schematic", although its netlist holds the extracted OTA.

Corners
-------

.. list-table::
   :header-rows: 1

   * - name
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold_lowrc
     - ss
     - 0.45 V
     - 0 C
     - low
   * - ff_hot_lowv
     - ff
     - 0.45 V
     - 70 C
     - low
   * - sf
     - sf
     - 0.5 V
     - 27 C
     - typical
   * - fs
     - fs
     - 0.5 V
     - 27 C
     - typical

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_lowrc
     - ff_hot_lowv
     - sf
     - fs
   * - midband gain (dB)
     - 39 to 41
     - 39.97
     - 40.01
     - 40.38
     - 40.23
   * - output offset (mV)
     - at most 20
     - 3.4
     - 5.1
     - 11.1
     - 2.7
   * - OTA open-loop gain (dB)
     - at least 56
     - 57.66
     - 57.70
     - 60.95
     - 59.86
   * - upper band edge (kHz)
     - at least 10
     - 42.4
     - 39.9
     - 49.3
     - 43.0
   * - lower band edge (Hz)
     - at most 5
     - 0.040
     - 0.67
     - 0.10
     - 0.069
   * - main loop phase margin (deg)
     - at least 50
     - 79.7
     - 81.4
     - 67.5
     - 75.3
   * - servo loop phase margin (deg)
     - at least 50
     - 88.0
     - 70.1
     - 72.6
     - 68.6
   * - common-mode loop phase margin (deg)
     - at least 50
     - 100.9
     - 82.1
     - 105.1
     - 82.9
   * - MN5 and MN6 (nA)
     - 200 to 500
     - 324, 320
     - 269, 274
     - 319, 317
     - 301, 302
   * - supply power (uW)
     - at tt only
     - 1.90
     - 2.36
     - 2.25
     - 2.46
   * - current-source headroom above 4 UT (mV)
     - at least 0
     - 7.9
     - 96.4
     - 58.5
     - 80.9
   * - MP7 headroom above 4 UT (mV)
     - at least 0
     - 170.4
     - 54.3
     - 173.1
     - 134.8

With the inverting side's input junction areas scaled by 1.02 at tt, the CMRR at 50 Hz is 84.3 dB
(101.4 dB without the scaling), and the differential gain 40.34 dB.

Every block works at every crossing, and every figure meets its row.

Temperature rows at the crossings
---------------------------------

The project's temperature rows (``midband_gain_temperature``, ``lower_band_edge_temperature``) and
the 70 C stretch row also ran at each crossing's process with 0 C and 70 C, because the run gives
its corners to every row. Those are points beyond the crossings above. All of them meet their rows
but one: fs at 0.5 V and 70 C, where the midband gain is 33.97 dB, the upper band edge 12.8 kHz and
the lower band edge 2.68 Hz. An operating point of the schematic at that point showed the VBP
diode with only 62 mV across it, below 4 UT, so the PMOS current sources on VBP run 25% above their
ratio, the common-mode trims sink 0.9 uA and MN5 falls to 31 nA. That point stands open in
``signoff/pending``.
