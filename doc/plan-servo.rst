Servo resistor
==============

The servo integrates OUT - VCM into VS through a resistor into the amplifier's virtual ground N and
a 40 pF MIM from N to VS. Its resistor is now two chains of three lvt NMOS devices (0.42/20 um
each) from OUT to N. The chains share a p-well tied to OUT. One chain is gated from G, the other
from H.

G and H come from diode-connected replicas. The G replica (three 84/4 um devices, 63 squares) has
its source and body on VCM and carries half the servo tail, 1.25 nA. The H replica (one 84/4 um
device, 21 squares) has its source and body on OUT and carries a third of that. Both therefore
run at J = 20 pA per square, and each chain, at the same gate-source voltage and with no voltage
across it, conducts

    g = J (W/L) / UT = 20 pA x (0.42/60) / 25.7 mV = 5.4 pS (185 GOhm)

at 27 C. The conductance follows the VBS branch through J and the temperature through UT, and not
the threshold voltage. The two chains give about 100 GOhm, R x C is about 4 s, and with a servo loop
factor of about 16 (steering pair times Ctot/Cf) the lower band edge is near 0.6 Hz at tt.

The two chains are needed for start-up. The G chain conducts as exp(0.23 V/UT) when OUT is above
N and the H chain as exp(V/UT), and the other way round below N, so together they pull OUT back
from either side. The well on OUT keeps every chain junction at zero bias at DC, so junction
leakage gives no offset.

Budget
------

The replica VGS and the resistance of one chain are from the standalone servo deck (ideal 2.5 nA
into the VBS diode). The lower band edge and servo phase margin are from the channel with the VBS
branch at its 2.5 nA (XMB4 replaced by an ideal source in a scratch copy). At ss_cold the channel
does not work with this branch's bias, and the figures are from the parallel OTA and bias redesign,
whose VBS branch carries 2.4 nA there. At tt and 0 C the channel's operating point converged
only with a 10 POhm shunt on every node (rshunt = 1e16), as the redesigned loop bench has.

=============  =========  ==========  ==============  ===============  ===================
condition      VDD (V)    VGS of G    one chain       lower edge (Hz)  servo margin (deg)
                          replica     (GOhm)
=============  =========  ==========  ==============  ===============  ===================
tt, 27 C       0.50       103 mV      206             0.49             72
tt, 0 C        0.50       143 mV      226             0.55             89
tt, 70 C       0.50       43 mV       105             2.69             49
ss_cold        0.45       157 mV      368             0.48             89
ff_hot         0.55       33 mV       73              3.88             61
=============  =========  ==========  ==============  ===============  ===================

Three effects spread the resistance beyond UT:

- At ss_cold the chain and the replica sit in different model bins, and the chain rises 1.8 times
  against tt where UT alone would lower it by 9 %.
- When hot the replica's VGS is near UT, so it passes only 1 - exp(-VGS/UT) of its forward current
  and the chains conduct up to 1.5 times their design value.
- When hot the junctions of the chain's internal nodes conduct to OUT in parallel with the channel.

Headroom sets the current density. At ss_cold G sits at 0.38 V on a 0.45 V supply, so XMS5 keeps
68 mV, D1 sits at 0.15 V and the amplifier tail keeps 36 mV. A higher density would put the
replicas further into saturation when hot, but would starve XMS5 at ss_cold.

The lower edge at ff_hot also sets the neural-record residual there: 20.7 % at 3.9 Hz in the
contract deck against the 10 % row, and 3.0 % at tt with the edge at 0.89 Hz.

The amplifier's own offset is the output offset: 1.3 mV at tt, -1.9 mV at ss_cold and 12 mV at
ff_hot in the standalone deck. At ff_hot it comes from the pair, whose drain sits only VGS above the
tail.
