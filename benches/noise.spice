noise: input-referred noise from 10 Hz to 10 kHz
.include circuit/mbf_channel.spice
.include benches/electrode.spice

* CONVERGENCE
* A 10 POhm shunt on every node lets the operating point converge at ss_cold, where the input
* nodes float on their junction currents. It moves the input nodes by 2.5 mV at ss_cold.
.option rshunt=1e16

VDD vdd 0 {vdd}
XREF vdd iref reference
VCMS emfn 0 0
VED emfp emfn 0 ac 1
XEP emfp elec electrode
XEN emfn elref electrode
XDUT vdd 0 elec elref iref 0 out vcm mbf_channel
CLOAD out 0 1p

.control
set wr_singlescale
set wr_vecnames

* INPUT JUNCTIONS
* BSIM4 in ngspice has no junction shot noise, so the post script adds 2qI for each input node.
* A junction near zero bias carries forward and reverse currents that cancel in its net current,
* so each junction counts as its net current plus 2nUT times its conductance (2nUT = 0.077 V, taken
* at 70 C with n = 1.3, an overestimate at the cooler corners). The post script refers each node
* to the input through the whole Cin, as if that node alone took the input, which overestimates too,
* because the NMOS and PMOS nodes of one side share the input about equally. The devices on each
* node are found by their body net, because an extracted OTA renumbers them.
op
listing e > listing.txt
show m : ibs ibd gbs gbd > show.txt
* Nominal input capacitor, 390 units of 5.5 um with the kit's 0.15 um edge growth
let cin = 390 * 2e-15 * 5.65 * 5.65
wrdata shot.dat cin

noise v(out, vcm) ved dec 20 10 10k
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc
.end
