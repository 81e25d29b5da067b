Layout notes
============

The OTA core is drawn by ``layout/mbf_ota.py`` from ``circuit/mbf_ota.spice``. ``make layout``
writes ``build/layout/mbf_ota.gds``, ``signoff/ota.toml`` checks it, and
``$PYTHON_EXE layout/picture.py`` renders ``doc/mbf_ota_layout.png``. The script reads each
device's W, L and nf and the ports of the subcircuit, so a resizing redraws without edits. It stops
with a message on a device it cannot place, a missing nf, an odd nf in a matched set, matched
devices of different size or source, more than two bodies in one set, or a MIM side over 40 um.

Floorplan
---------

Every matched set is a block of rows, the blocks are stacked from the top down, and the 2 pF MIM
sits at the bottom. Each net has one vertical met3 trunk in a channel along the left edge. A row
holds one or two segments, and every segment sits in its own well inside a tap ring on its body
net:

- an NMOS on a body other than VSS gets an isolated p-well, which is the hole of an n-well ring over
  its own deep n-well, with an n-tap ring on VDD in that wall,
- a PMOS gets its own n-well, tapped by its n-tap ring,
- an NMOS on VSS sits in the substrate inside a p-tap ring.

Gates join in pairs under the diffusion, so two fingers of one device share a drain and
neighbouring pairs share the source. Gate contacts drop on met1 to met2 buses below the row.
Source, drain and tap contacts rise on met1 to met2 buses above it, drains nearest and the body
farthest, with the source and supply tracks between them. Every bus runs left to its trunk.

Each matched set is placed point-symmetric about its block centre, so every device of a set has
its centroid there. A set on two bodies is a cross-coupled grid of two columns with the two bodies
on alternate diagonals. A device whose share of fingers in one segment is odd puts its single finger
at a row end. Every row ends in a dummy gate on each side.

=================  ==========================  =====================  ========
Block              Devices                     Wells                  Segments
=================  ==========================  =====================  ========
output PMOS        XMP7, XMP8                  n-well Y               2 x 2
NMOS-pair sources  XMPA3, XMPB3                n-well VDD             2 x 2
steering tail      XMPS0                       n-well VDD             1
steering pair      XMPSA, XMPSB                n-well S               1
PMOS inputs        XMPA1, XMPA2, XMPB1, XMPB2  n-wells INPP, INNP     4 x 2
NMOS inputs        XMNA1, XMNA2, XMNB1, XMNB2  p-wells INPN, INNN     4 x 2
body-diode loads   XMNA4, XMNB4                p-wells XA, XB         2 x 2
PMOS-pair sources  XMNA3, XMNB3                substrate              2 x 2
output NMOS        XMN5, XMN6                  substrate              1 x 2
output capacitor   XCC                         (none)                 1
=================  ==========================  =====================  ========

The cell is 214.5 um by 390.5 um (``mbf_ota.area_um2`` = 83770 from ``signoff run
signoff/ota.toml``).

Finger counts
-------------

The convention for nf is a finger width from 1 to 10 um on a 0.01 um step, an even nf in every
matched set, and one W, L and nf for all devices of a set. Within it we took the widest fingers,
because the finger width picks the model bin. The lvt bins change at 1, 3, 5 and 7 um, and the
first cut was simulated with every large device in the bin above 7 um.

===========================  ==  ========
Devices                      nf  Finger
===========================  ==  ========
XMPA1, XMPA2, XMPB1, XMPB2   26  9.5 um
XMNA1, XMNA2, XMNB1, XMNB2   32  9.25 um
XMNA3, XMNB3                 20  7.15 um
XMPA3, XMPB3                 20  9.1 um
XMNA4, XMNB4                 4   1 um
XMPS0                        5   9.2 um
XMPSA, XMPSB                 12  8.25 um
XMN5, XMN6                   10  6.1 um
XMP7, XMP8                   10  8.2 um
===========================  ==  ========

Sign-off
--------

``signoff run signoff/ota.toml -j 2`` passes DRC (KLayout and Magic), LVS and extraction. The one
row, ``ota_open_loop_gain`` on the extracted OTA, is not met yet:

=======  ======================================================
Corner   aol.gain_db, extracted
=======  ======================================================
tt       no value, no operating point within 30 minutes
ff_hot   54.98 dB (the schematic gives 53.95 dB)
ss_cold  no value, the operating point fails as on the schematic
=======  ======================================================

The extraction keeps the well capacitance as plain capacitors on area (INPN carries 577 fF to VDD,
INPP 469 fF to VSS), with no junction leakage. The cin bench of the channel, run on the extracted
OTA from a scratch copy of ``signoff/channel.toml``, gives 6.45, 6.20, 6.94 and 6.30 pF at INPN,
INPP, INNN and INNP, against 6.10, 5.89, 5.72 and 5.26 pF on the schematic without its well
estimates, and 6.6 pF for the largest node in the first cut with them.

Failures met
------------

Finger width moved the open-loop gain
    Our first nf choice put the PMOS inputs at 4.75 um fingers and the output devices at 3 to 4 um.
    The schematic aol then gave 64.1 dB at tt and 46.8 dB at ff_hot, against 68.0 dB and
    55.06 dB for the first cut. With the widths in the table it gives 67.7 dB and 53.95 dB
    (``signoff sim signoff/channel.toml aol``). The PMOS inputs need 26 fingers for that, an odd
    13 per device in each half of the quad, so a device's odd finger now takes a row end.

Tap-ring corners broke li.5
    The li1 over the tap rings was 0.25 um wide, which left 0.04 um around the corner licons. Both
    decks flagged it (20 places in KLayout, 40 in Magic). The ring li1 is 0.33 um wide now.

Magic gave a dummy the whole source area
    Dummies on diffusion, with every terminal on the source, came out of Magic with a node's spare
    junction area: one XA-well dummy had AS = 635 um2 of VSS diffusion and one INPP-well dummy
    587 um2 of VDD diffusion, both forward biased. Dummy gates now stand on field oxide one strip
    beyond the diffusion and join the nearest gate, so the extracted junctions are those of the
    devices. The first try put the dummy poly against the diffusion edge and failed Magic's poly.4
    in 2212 places.

Input nodes coupled to OUT
    The cin bench on the extracted OTA gave 10.6 pF at INNN and 11.1 pF at INNP against 5.7 pF
    and 5.3 pF on the schematic. The INNP trunk ran beside the OUT trunk (5.1 fF) and INNN picked up
    3.2 fF, which the open-loop gain multiplies. The inputs that are bodies only now take the first
    trunks, VSS and VDD follow, and the body buses sit beyond the source tracks. OUT now couples
    0.35 fF to each input, and the largest input node is 6.94 pF.

Extracted OTA has no operating point at tt
    With Magic's netlist, where every finger is its own device, ngspice fails dynamic gmin, true
    gmin and source stepping at tt with gmin at 1e-15, and the transient operating point fails
    too, so the aol row has no value there. The same happens to the schematic written finger by
    finger, and not to the schematic with nf, so the layout is not the cause. Either netlist
    converges at gmin 1e-12, where the extracted OTA gives 67.97 dB and the finger-by-finger
    schematic 67.93 dB, so the layout costs no gain. ``itl1``, ``gminsteps``, ``.nodeset`` and an
    ``rshunt`` of 1e16 did not help, and we have not found which node stops the stepping. The
    input bodies float on their junction currents (INPP sits at 0.475 V on the schematic at 1e-15
    and at 0.378 V in the extracted OTA at 1e-12). At ff_hot the extracted OTA converges and
    gives 54.98 dB, against 53.95 dB on the schematic. With Magic's netlist merged back into one
    device with nf for each set of parallel fingers, all of Magic's capacitors kept, and given to
    a scratch copy of ``signoff/ota.toml`` as ``extracted``, LVS and extraction still pass and
    aol gives 67.70 dB at tt and 54.10 dB at ff_hot. That merge is not part of the sign-off.

A loop MIM over the deck's limit
    The common-mode loop's XCCM is 45 um square. KLayout's capm.6 flags a MIM over 40 um in both
    directions, so the script stops on it. It must be split into units in the netlist (four of
    22.5 um pass in a scratch copy).
