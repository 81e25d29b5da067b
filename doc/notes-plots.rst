Power split, area estimate and plots
====================================

Supply power by block
---------------------

The power testbench now also prints the supply power of each block at the last time point of its
idle transient. The post script reads every element of ``listing e`` and a second ``show`` of the
MOS devices and resistors, finds each block by its instance path (``xdut.xbias.``, ``xdut.xvcm.``,
``xdut.xota.``, ``xdut.xservo.`` and the four ``xdut.xf..`` networks), and adds up the current that
enters its devices from VDD and IREF. The bench's reference feeds IREF from VDD, so that current
counts towards the bias. Capacitors are left out. The sum must agree with ``supply_uw`` within
0.1 %, or the post script fails. An element on a supply node that belongs to no block, or whose
kind it cannot read, also fails.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - 30 samples at tt
   * - ``supply_uw``
     - 2.319
     - 1.894
     - 3.020
     - 2.181 to 2.432
   * - ``power_bias_nw``
     - 169.1
     - 142.9
     - 200.2
     - 161.0 to 175.8
   * - ``power_vcm_nw``
     - 39.1
     - 27.6
     - 55.5
     - 38.8 to 39.5
   * - ``power_ota_nw``
     - 2100.0
     - 1716.9
     - 2749.7
     - 1967.7 to 2207.9
   * - ``power_servo_nw``
     - 10.7
     - 7.06
     - 14.8
     - 9.31 to 12.0
   * - ``power_feedback_nw``
     - 0
     - 0
     - 0
     - 0

The figures come from ``signoff sim signoff/channel.toml power --corner tt,ss_cold,ff_hot -j 2``,
with the OTA extracted from its layout and the other blocks from their schematics. Over those
93 runs the blocks added up to the supply within 7e-7 of it. The feedback networks have no supply
pin, so their figure is zero. What their pseudo-resistors pass comes from VNB and VPB and is paid
by the divider. The existing figures (``supply_uw``, ``imn5_na``, ``imn6_na``) did not move.

Area estimate
-------------

``python3 -m mbf.area build/signoff/ota/report.json`` (``make area``) estimates the blocks that
are not drawn from their netlists and takes the drawn OTA from the report of
``signoff run signoff/ota.toml``. It prints its assumptions with the table. The kit rules it uses
are held against the Magic tech file and the KLayout deck of the kit by ``tests/test_area.py``.

.. list-table::
   :header-rows: 1

   * - block
     - instances
     - MOS (um2)
     - MIM (um2)
     - resistors (um2)
     - total (um2)
   * - ``mbf_bias``
     - 1
     - 1327
     - 4729
     - 134
     - 6190
   * - ``mbf_vcm``
     - 1
     - 0
     - 4632
     - 662
     - 5295
   * - ``mbf_feedback``
     - 4
     - 36
     - 16418
     - 0
     - 65819
   * - ``mbf_servo``
     - 1
     - 6623
     - 71142
     - 0
     - 77765
   * - ``mbf_ota``, drawn
     - 1
     -
     -
     -
     - 157169
   * - channel
     -
     -
     -
     -
     - 312238

The MIM capacitors dominate the blocks that are not drawn, the 100 pF integrator and the 40 pF
load of the servo most of all. The same rules give 28575 um2 for the OTA schematic, 5.5 times less
than the drawn cell, because the drawn OTA gives every matched segment its own well and tap ring
and routes every net on a trunk. The estimate allows nothing for routing, so the blocks that are
not drawn should be expected to grow when they are.

Plots
-----

``python3 -m mbf.plots [RUN]`` (``make plots``, ``PLOT_RUN=`` for another run) reads the spec folder
of a channel run, by default ``build/signoff/channel/spec``, and writes 600 x 400 PNG files into
``doc/``. It runs no simulation. Each plot names in its footnote the configuration, the run
folder, the corner and the netlist, which it reads from the run's ``report.json``, from the title
line of ``run.sp`` and from the cell comments of ``cells.spice``.

.. list-table::
   :header-rows: 1

   * - file
     - contents
     - size
   * - ``plot_gain.png``
     - closed-loop gain at tt, ss_cold and ff_hot, from the ac testbench
     - 54 kB
   * - ``plot_noise.png``
     - input-referred noise density at tt from ``.noise``, without the added shot noise
     - 39 kB
   * - ``plot_cmrr.png``
     - CMRR at 50 Hz of every mismatch sample, with the 40 dB limit and the 50 dB stretch row
     - 34 kB
   * - ``plot_neural.png``
     - electrode EMF and channel output of the synthetic neural record at tt
     - 56 kB
   * - ``plot_model.png``
     - the model's long transient from ``model/tt/record.dat``
     - not made

The committed files come from ``signoff run signoff/channel.toml -j 2 --out build/run-plots``
with the extracted OTA, and were made by ``make plots PLOT_RUN=build/run-plots/spec``. That run
ended in SIGNOFF OPEN, with only the model row open. The model bench is not built, so the last
plot fails with a message that names the missing record, and ``make plots`` exits with an error.

Failures met
------------

BSIM4 gives no terminal currents
    A first ``show m : id is ig ib`` printed question marks for ``is``, ``ig`` and ``ib``, which
    BSIM4 does not report. The split now takes ``id``, ``ibd``, ``ibs`` and ``vds``. A scratch
    deck with forward-biased junctions at 70 C showed that ``id`` runs from whichever terminal acts
    as the drain, so it takes the sign of ``vds``, and all four figures are in the NMOS frame. With
    that the sum of the terminal currents on VDD matched the source current to 5e-8.
    ``tests/cases/devices/supply.spice`` keeps the case, with a PMOS whose drain on VDD acts as its
    source.

Cut device names in ``show``
    ``show`` prints 21 characters of each name, so the two contact heads of one xhigh_po resistor
    (``...x0.rend1`` and ``...x0.rend2``) came out with one name and one model. Setting
    ``altshow`` before the second ``show`` gives whole names. The first ``show``, which the
    output-stage currents read, is unchanged.

Title card in the listing
    ``listing e`` lists the title as card 1 when it is not a comment. The hand-written test
    listings start that way, and the element reader took the title for an element of no known
    kind. Card 1 is now skipped.
