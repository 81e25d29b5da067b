Well leakage
============

The input nodes of the OTA are wells. INNN and INPN are isolated p-wells over the deep n-well on
VDD, INNP and INPP are n-wells over the substrate on VSS. Each floats on a pseudo-resistor and on
the junctions of its devices, so a well junction current moves its DC level. These notes record
how the well junctions came into the simulation. Every figure is from the channel with the
extracted OTA and the other blocks as schematics, unless a note names a scratch deck.

The wells testbench
-------------------

``signoff sim signoff/channel.toml wells`` runs ``python3 -m mbf.wells_bench``. It takes the run's
header and netlist, places a well diode beside every well of the netlist in its own copy, and
runs the channel's operating point once without and once with the diodes:

- the drawn OTA's wells come from its layout, as ``make extracted`` lists them in
  ``build/layout/mbf_ota_wells.spice`` (see ``doc/layout.rst``),
- the wells of ``mbf_bias`` and ``mbf_servo`` come from the geometry in the comment of each CJ
  estimate, which now names the well kind.

The diodes are the kit's own cards without series resistance
(``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor`` for a p-well over deep n-well,
``sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor`` for an n-well over the substrate), which
the kit's RF diode macros also use. They are included from the PDK and never copied. Their area
and sidewall saturation currents, emission coefficient, band gap and XTI are those of the combined
library's cards. Their capacitance multipliers are set to zero, because the extraction and the
schematic estimates already carry each well's capacitance.

Figures from ``signoff sim signoff/channel.toml wells --corner tt,ss_cold,ff_hot --samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - current into INNN and INPN (p-well)
     - 26.4 fA
     - 0.73 fA
     - 7.54 pA
   * - current into INNP and INPP (n-well)
     - -7.1 fA
     - -0.45 fA
     - -2.67 pA
   * - shift of INNN and INPN
     - +1.90 mV
     - +1.79 mV
     - +5.41 mV
   * - shift of INNP and INPP
     - -12.2 mV
     - -9.2 to -9.4 mV
     - -34.9 mV
   * - PMOS body offset (INNP shift less INPP shift)
     - 0.027 mV
     - 0.164 mV
     - -0.0002 mV
   * - shift of VS
     - 0.16 mV
     - 0.99 mV
     - 0.02 mV
   * - VS against VCM, with the wells
     - 0.43 mV
     - 1.53 mV
     - 0.95 mV
   * - largest input body forward bias, with the wells
     - 31.3 mV
     - 59.4 mV
     - 50.1 mV

The matched input wells have equal areas in the layout (2517 um2 and 481.5 um of edge for each
p-well, 2102 um2 and 366 um for each n-well), so the shifts are common mode and the offset that the
servo must cancel is under 0.2 mV. The PMOS input wells lose the most, because those nodes have
the smallest conductance (about 0.6 pS at tt). Over the 30 samples at tt VS stays within 54.1 mV
of VCM with the wells (54.2 mV without), and the largest shift of VS is 0.40 mV. The same samples
at ss_cold reach 58.0 mV, which no row holds because mismatch rows run at tt.

The whole ``signoff run signoff/channel.toml -j 2`` passes with the three rows of the wells
testbench (``well_leakage_servo_headroom``, its mismatch row and ``input_body_forward_bias``) and
gives the same figures, and ``signoff run signoff/ota.toml -j 2`` still passes.

At ss_cold about half of each diode current is the 1e-15 S of gmin that ngspice puts across every
junction (0.43 fA at 0.43 V), so those figures are upper estimates.

Attempt 1: the combined library's diode
---------------------------------------

A scratch deck with the combined library at tt and
``XD a c sky130_fd_pr__model__parasitic__diode_pw2dn area=2000 perim=200`` swept with c at 0.25 V
gave the current at c (1.93e-14 A at 0.1 V of reverse bias, 27 C) and exactly zero at a, at every
bias. Area in m2 makes the current vanish, because the card's saturation currents are per um2.

The card has rs = 900e-12 divided by the area, so the internal node behind rs is joined to a by
2.2e12 S for 2000 um2. The voltage across rs would be the junction current over that conductance,
about 1e-26 V, far below the resolution of a double at 0.25 V. The internal node rounds to a
exactly and the branch current is zero, while the diode current at c still flows. The ratio of
that conductance to the saturation current is 1/(rs js), whatever the area or the instance
multiplier, so no instance parameter, diode split or orientation can mend it. An absolute
tolerance of 1e-20 and the KLU solver gave the same zero at a. The _defet variant and the
n-well card of the combined library carry the same resistance. This is the likely cause of the
false operating point of the first cut (node R at 81 mV).

Attempt 2: the kit's cards without series resistance
----------------------------------------------------

The same sweep with the ``_noresistor`` cards conserves current: 2.03e-14 A in and out at 0.3 V of
reverse bias and 27 C, 5.63e-12 A at 70 C, for 2000 um2 and 200 um.

Run by plain ngspice, without the settings that signoff gives every run (``ngbehavior=hsa`` among
them), the sweep gave 4.5e-15 A at zero bias and 5.3e-13 A instead of 6.9e-13 A at 0.1 V forward.
The Newton loop stopped after one step, because a current error of 1e-13 A is inside the default
absolute tolerance of 1 pA. An absolute tolerance of 1e-20 gave the exact curve. Under signoff's
settings the sweep and the channel's operating point are the same at 1 pA and at 1e-18 A, so the
testbench keeps the default.

Attempt 3: the diodes in every testbench
----------------------------------------

Three ways of putting the diodes into the netlists that every testbench simulates failed:

- Diode lines added to the merged extraction of the OTA. Signoff refuses the netlist as no
  extraction of the cell, since the schematic holds no diode and the layout must match it.
- Diode lines in a schematic cell beside the OTA, or in wrapper cells. Signoff writes every diode
  line on a ``sky130_fd_pr__`` model in a cell as a subcircuit call, as the combined library's
  diodes are subcircuits, and ngspice then stops on an unknown subcircuit.
- A wrapper subcircuit in a ``spice.include`` file, called from a cell. Signoff requires every
  subcircuit that a cell uses to come from the cell's files, another cell or the kit.

The diodes therefore stand in the wells testbench alone. The other testbenches still carry the
wells' capacitance and no junction current.

Open points
-----------

- The kit's cards give the well junctions more capacitance than Magic's 0.12 fF/um2. By the cards'
  formulas at tt and the reverse bias of the operating point, an input p-well of 2517 um2 holds
  about 0.96 pF against Magic's 0.30 pF, and an input n-well about 0.33 pF against 0.25 pF. This
  was not simulated. It would add about 0.65 pF to each NMOS input node (4.4 pF today).
- The n-well of each feedback network's pseudo-resistor (node MID) has neither a capacitance
  estimate nor a diode.
- The p-wells XA and XB and the n-wells Y and P inside the OTA get diodes in the testbench. The
  deep n-well and the n-well rings on VDD do not, because their current flows between the rails.
