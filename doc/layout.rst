OTA layout
==========

The OTA core is drawn by ``layout/mbf_ota.py`` from ``circuit/mbf_ota.spice``. ``make layout``
writes ``build/layout/mbf_ota.gds``, ``signoff/ota.toml`` checks it, and
``$PYTHON_EXE layout/picture.py --width 320`` renders ``doc/mbf_ota_layout.png``. The script reads each
device's W, L and nf and the ports of the subcircuit, so a resizing redraws without edits. It stops
with a message on a device it cannot place, a missing nf, an odd nf in a matched set, matched
devices of different size or source, more than two bodies in one set, a MIM side over 40 um, or a
resistor whose body is not VSS.

The figures of this note name commit 24dfcb0. Up to commit c583c10 the OTA's netlist changed only in
comments and its layout script not at all, and ``signoff run signoff/ota.toml`` at c583c10 gives the
same area (150110 um2) and SIGNOFF PASS.

Floorplan
---------

Every matched set is a block of rows, the blocks are stacked from the top down, and the MIM units
and the loop resistor sit at the bottom. Each net has one vertical met3 trunk in a channel along the
left edge. A row holds one or two segments, and every segment sits in its own well inside a tap
ring on its body net:

- an NMOS on a body other than VSS gets an isolated p-well, which is the hole of an n-well ring over
  its own deep n-well, with an n-tap ring on VDD in that wall,
- a PMOS gets its own n-well, tapped by its n-tap ring,
- an NMOS on VSS sits in the substrate inside a p-tap ring.

At commit 24dfcb0 the script draws 30 rows holding 54 segments.

Gates join in pairs under the diffusion, so two fingers of one device share a drain and
neighbouring pairs share the source. Gate contacts drop on met1 to met2 buses below the row.
Source, drain and tap contacts rise on met1 to met2 buses above it, drains nearest and the body
farthest, with the source and supply tracks between them. Where a set has two bodies, a source
track runs between the two body buses. Every bus runs left to its trunk.

Each matched set is placed point-symmetric about its block centre, so every device of a set has
its centroid there. A set on two bodies is a cross-coupled grid of two columns with the two bodies
on alternate diagonals. A device whose share of fingers in one segment is odd puts its single finger
at a row end. Every row ends in a dummy gate on each side.

=========================  ==========================  =====================  ========
Block                      Devices                     Wells                  Segments
=========================  ==========================  =====================  ========
output PMOS                XMP7, XMP8                  n-well Y               1 x 2
output mirror replica      XMYR                        n-well VCM             1
NMOS-pair sources          XMPA3, XMPB3                n-well VBP             2 x 2
bleeds                     XMPA4, XMPB4                n-well VBP             3 x 2
steering replica           XMSR                        n-well VCM             1 x 2
steering pair              XMSA, XMSB                  n-wells VCM, VS        4 x 2
loop PMOS mirror           XMC3, XMC4                  n-well P               1
PMOS inputs                XMPA1, XMPA2, XMPB1, XMPB2  n-wells INPP, INNP     2 x 2
NMOS inputs                XMNA1, XMNA2, XMNB1, XMNB2  p-wells INPN, INNN     4 x 2
body-diode loads           XMNA4, XMNB4                p-wells XA, XB         2 x 2
loop sense pair            XMC1, XMC2                  p-wells XA, XB         2 x 2
loop reference pair        XMC5, XMC6                  p-well R               1
output NMOS                XMN5, XMN6                  p-wells XA, XB         2 x 2
PMOS-pair sources          XMNA3, XMNB3                substrate              1
loop trims                 XMC7, XMC8                  substrate              1 x 2
steering sink              XMSN                        substrate              1
output mirror sink         XMYN                        substrate              1
loop capacitor             XCCM1 to XCCM4              (none)                 4
output capacitor           XCC                         (none)                 1
loop resistor              XRCM                        substrate              1
=========================  ==========================  =====================  ========

XRCM is the kit's res_xhigh_po_0p35 drawn straight, 70 um of poly between two 2 um contact slots,
with the urpm, npc, psdm and poly resistor marker layers as Magic's own cell has them. Its far end
returns on a met2 track below the body.

XMSR has the same 8 um fingers and L as XMSA and XMSB and shares its n-well net (VCM) with XMSA.
It is a replica and not a member of the pair, so the script keeps it out of the pair's common
centroid. It forms a set of its own, one row of two segments just above the pair's four rows.

The cell that ``make layout`` draws at commit 24dfcb0 is 196.7 um by 763.3 um.
``signoff run signoff/ota.toml`` at the same commit gives ``mbf_ota.area_um2`` as 150110 um2. The
area table of ``doc/datasheet.rst`` is typed out by ``make docs`` from the last whole OTA run and
names its commit.

Finger counts
-------------

The finger width is W/nf of the netlist, from 1 to 10 um on a 0.01 um step, with an even nf in
every matched set and one W, L and nf for all devices of a set. The table gives
``circuit/mbf_ota.spice`` at commit 24dfcb0, and the merged netlist of ``make extracted`` at that
commit has the same nf for every device.

===========================  ==  ========  ====
Devices                      nf  Finger    L
===========================  ==  ========  ====
XMPA1, XMPA2, XMPB1, XMPB2   56  10 um     1 um
XMNA1, XMNA2, XMNB1, XMNB2   34  10 um     2 um
XMPA3, XMPB3                 42  10 um     2 um
XMPA4, XMPB4                 40  7.25 um   4 um
XMNA3, XMNB3                 6   8.55 um   4 um
XMNA4, XMNB4                 2   2 um      2 um
XMSR                         32  8 um      4 um
XMSA, XMSB                   64  8 um      4 um
XMSN                         2   9.5 um    4 um
XMC1, XMC2, XMC5, XMC6       2   1 um      8 um
XMC3, XMC4                   2   4 um      4 um
XMC7, XMC8                   12  10 um     4 um
XMN5, XMN6                   6   10 um     4 um
XMYR                         6   10 um     2 um
XMYN                         2   4.2 um    4 um
XMP7, XMP8                   30  10 um     2 um
===========================  ==  ========  ====

Source and drain strips are 0.29 um wide, the licon and 0.06 um to each gate, which is the least
that the contact rules allow. Shared strips then give each input device about half the junction
area of ``mbf.tables.junctions``. In ``make extracted`` at commit 24dfcb0, Magic reports AS + AD of
101.5 to 107.3 um2 for an NMOS input device (197.2 um2 in the schematic) and 165.3 um2 for a PMOS
input device (324.8 um2).

Merged fingers
--------------

Magic writes every finger as its own device. With that netlist ngspice finds no operating point for
the aol bench at tt or ss_cold, even with the benches' ``rshunt`` of 1e16, so the sign-off simulates
a merged copy. In ``signoff sim signoff/ota.toml aol --corner tt,ss_cold,ff_hot --samples 0
-D merged=build/extracted/mbf_ota.spice`` at commit 24dfcb0, gmin and source stepping fail at tt
and ss_cold. At ss_cold the transient operating point that ngspice falls back to gives a response
that never falls through unity, and at tt it had not finished when the run was stopped after
15 minutes. Only ff_hot gives a gain (59.83 dB). ``make extracted`` runs ``signoff extract``, and ``python3 -m mbf.fingers`` joins
the fingers that share model, gate, body, L and the pair of source and drain into one device with
W, AS, AD, PS and PD summed and nf counted. Every capacitor and every other line of Magic's
netlist is kept. Given the schematic, each device takes the schematic's name, drain and source,
and place in the netlist, and parallel schematic devices (XMC5, XMC6) share their fingers instead
of merging. The posts find devices by their drain, gate and source nets, and the operating point
turned out to depend on node order (design notes, Second cut: OTA layout). ``signoff/ota.toml`` and
``signoff/channel.toml`` name the result as ``extracted``, which signoff checks against the
schematic and against Magic's capacitance.

Well junctions
--------------

Magic extracts each well as a plain capacitor and no junction. After the merge, ``make extracted``
runs ``python3 -m mbf.wells``, which extracts the GDS once more in Magic without capacitance and
reads the area and perimeter of the p-well, deep n-well and n-well classes of every net from the
``.ext`` file. Magic names the internal nets by position, so they take their schematic names from
``build/extracted/mbf_ota.spice``, whose devices come in the same order from the same layout. The
step stops if any device differs, if the deep n-well area disagrees with the GDS by more than
0.5%, or if the deep n-wells sit on more than one net. It writes one diode line per well into
``build/layout/mbf_ota_wells.spice``:

- each isolated p-well is the anode of a ``pw2dn`` diode to the deep n-well net (VDD),
- each n-well is the cathode of a ``ps2nw`` diode from the substrate net (VSS),
- the wells on VDD and VSS themselves get none.

The diodes do not enter the merged netlist, because signoff holds that netlist to the schematic.
The wells testbench places them (design notes, Well leakage). The areas below are those that
``make extracted`` writes at commit 24dfcb0, 12 diodes in all.

==========  =======  ========  ==============
Net         Well     Area      Perimeter
==========  =======  ========  ==============
INNN, INPN  p-well   2517 um2  481.5 um
INNP, INPP  n-well   2102 um2  366.0 um
R           p-well   237 um2   114.8 um
VBP         n-well   7448 um2  1511.3 um
VCM         n-well   5825 um2  1172.8 um
VS          n-well   3690 um2  735.2 um
xa, xb      p-well   1026 um2  344.9 um
y           n-well   2061 um2  359.8 um
p           n-well   216 um2   72.8 um
==========  =======  ========  ==============

Sign-off
--------

``signoff run signoff/ota.toml -j 2`` at commit 24dfcb0 passes DRC (KLayout and Magic), LVS (40
devices and 15 ports) and extraction (SIGNOFF PASS). Its one row, the open-loop gain on the merged
extracted OTA, gives 61.00 dB at tt, 58.10 dB at ss_cold and 59.84 dB at ff_hot against the 56 dB
limit. The OTA results table of ``doc/datasheet.rst`` carries the same row from the last whole run
that ``make docs`` typed out.

In the channel, the cin bench on the extracted OTA gives the largest input node against Cin
(``input_capacitance_share`` in the results table). With ``signoff sim signoff/channel.toml cin
--corner tt,ss_cold,ff_hot --samples 0`` at commit 24dfcb0 that node holds 4.39 pF at tt, 4.33 pF
at ss_cold and 4.12 pF at ff_hot (``cnode_pf``). The extraction keeps the well capacitance as plain
capacitors on area, with no junction leakage. In ``make extracted`` at commit 24dfcb0: INPN 340 fF
and INNN 326 fF to VDD (deep n-well), INPP 263 fF and INNP 265 fF to VSS (n-well), XA 236 fF and
XB 285 fF to VDD, Y 261 fF, VBP 944 fF, VS 457 fF and VCM 723 fF to VSS. OUT couples 0.35 fF to
INNN, 0.30 fF to INPN, 0.18 fF to INNP and 0.15 fF to INPP. The two NMOS input nodes couple
0.40 fF to each other and the two PMOS input nodes 1.02 fF. The channel's figures on the extracted
OTA are in the README's results table.
