Layout of the notch core's leaf cells
=====================================

Design
------

The transmission gate (tgate) and the op-amp of both switched-capacitor stages (sc_ota) are drawn
by Magic Tcl scripts in layout/. Each script defines one procedure, draw_tgate or draw_sc_ota,
that draws its cell into the current Magic session, prints one line ``pin NAME x y layer`` for
every port and returns the same list. Every transistor is drawn by the kit's device generator
with the schematic's model, W and L and a single finger, in a subcell of its own. The scripts add
the taps, rings, wells and straight wires. Run alone in batch Magic, a script writes the cell,
its device subcells and the cell's GDS into build/layout/.

Coordinates below are in um from the cell's lower-left corner. Every port is a Magic port,
labelled on its metal in the cell itself and numbered in the schematic's port order.

Transmission gate
-----------------

The cell is 4.0 um wide and 4.0 um tall. The nfet (W/L = 0.42/0.15) sits above the vss rail,
and the pfet (0.42/0.15) above it in an n-well that spans the full width from y = 2.1 to the top
edge, so that abutted cells share one well on vdd. Each rail is metal1, 0.48 um wide, over a tap
strip (p-tap under vss, n-tap under vdd). The strips stop 0.3 um short of each side, so that the
contacts of two neighbours never meet. The drains join on a metal2 line at x = 1.1 (a) and the
sources on one at x = 2.9 (b), and both lines run to the top edge. The n gate leaves on metal2 at
x = 0.4 (ph) and the p gate at x = 3.6 (phb), and both lines run to the bottom edge. Copies abut
at a pitch of 4.0 um, plain or mirrored.

====  ======  =======  =======  ================================
Port  Layer   x        y        Shape
====  ======  =======  =======  ================================
a     metal2  1.100    4.000    0.26 wide, meets the top edge
b     metal2  2.900    4.000    0.26 wide, meets the top edge
ph    metal2  0.400    0.000    0.26 wide, meets the bottom edge
phb   metal2  3.600    0.000    0.26 wide, meets the bottom edge
vdd   metal1  0 to 4   3.760    rail from y = 3.52 to 4.00
vss   metal1  0 to 4   0.240    rail from y = 0 to 0.48
====  ======  =======  =======  ================================

Op-amp
------

The cell is 105.55 um wide and 65.16 um tall. Each transistor sits in its own guard ring from the
generator, a p-tap ring for an nfet and an n-tap ring inside the device's n-well for a pfet. The
ring is contacted on its top side. The devices are placed in four rows, from the top:

===  =========================================================  =============================
Row  Devices, left to right                                     Wells
===  =========================================================  =============================
1    xm1 xm2, dummy xm9 xm10 dummy, xm13 xm14, xm20              one well on vdd
2    dummy xm11 xm12 dummy, dummy xm3 xm4 dummy, xm15 xm16,      vdd, tail, ctail1, ctail2, vdd
     xm17 xm18, xm25
3    dummy xm7 xm8 dummy, dummy xm5 xm6 dummy, xm19              substrate
4    xm21 xm22, xm23 xm24                                       substrate
===  =========================================================  =============================

Neighbouring rings on one well net are 0.46 um apart, so that their wells overlap into one well.
The input pair and its dummies thus share one n-well on tail, as the schematic's body connection
says, and each CMFB pair shares one on its own tail (ctail1, ctail2). Rings on different wells are
2.2 um apart.

Every terminal runs straight up on metal2 to its net's metal3 track in the channel above its row:
the drain from the left diffusion contact, the gate from its top contact, the source from the
right diffusion contact and the body from the ring's top-left corner. The tracks run left to
metal2 risers in a 16 um margin at the cell's left side. The port risers continue to the top
edge, the vdd riser ends on the vdd rail and the vss riser on the vss rail. Both rails are
metal1, 1.0 um wide.

Matching
~~~~~~~~

The input pair, the folding sinks (xm5 xm6), the output sources (xm9 xm10) and both cascode
pairs are placed side by side in the same orientation, with a dummy of the same size at each end.
Every terminal of a dummy is tied to the pair's body (vdd, tail or vss), so LVS drops it as a
shorted device. Each input's track and riser lies between mirrored neighbours (foldn and tail
beside inp, tail and foldp beside inn), and the output risers sit at the far end of the margin.
The extracted couplings between the op-amp's inputs and outputs are therefore small and nearly
equal, so that they cancel in the differential signal:

==========  =================
Nets        Coupling (fF)
==========  =================
inn, outp   0.098
inn, outn   0.101
inp, outn   0.101
inp, outp   0.098
inp, inn    0.150
outp, outn  2.842
==========  =================

These are extracted figures, read from the capacitance-only netlist of ``signoff extract``.

==========  ======  ========  ========  ===============================
Port        Layer   x         y         Shape
==========  ======  ========  ========  ===============================
ibias       metal2  2.400     65.160    0.28 wide, meets the top edge
inp         metal2  4.000     65.160    0.28 wide, meets the top edge
inn         metal2  5.600     65.160    0.28 wide, meets the top edge
vcm         metal2  7.200     65.160    0.28 wide, meets the top edge
outp        metal2  13.600     65.160    0.28 wide, meets the top edge
outn        metal2  14.400     65.160    0.28 wide, meets the top edge
vdd         metal1  0 to 105  64.660    rail from y = 64.16 to 65.16
vss         metal1  0 to 105  0.500     rail from y = 0 to 1.00
==========  ======  ========  ========  ===============================

Building
--------

::

    make layout-cells   # build/layout/tgate.gds and build/layout/sc_ota.gds, with their .mag files
    make layout-drc     # Magic's full rules on both cells and on abutted pairs of each

Each cell also builds alone, for example ``make build/layout/tgate.gds``. The script's log, with
the pin lines, is left beside the GDS. The DRC script (layout/drc.tcl) prints one line
``drc CELL COUNT`` for each cell and for two abutted copies of it, plain and mirrored, and exits
non-zero when any count is above zero or a cell is missing. The pairs are left in build/layout/
as CELL_pair_plain.gds and CELL_pair_mirrored.gds.

Checks
------

The kit's KLayout DRC and the LVS were run as sign-off runs them, with
``signoff run CONFIG --only drc,lvs``, where CONFIG is a configuration of kind analog, kept outside
signoff/, that lists both cells with ``layout = "build/layout/{cell}.gds"`` and
``schematic = "build/netlist/{cell}.spice"`` and the notch core's three corners. The abutted pairs
went through the kit's DRC deck by a like configuration with ``--only drc``. The wiring figures
come from ``--only pex`` on the same configuration.

=====================================  =====================  ===================================
Check                                  tgate                  sc_ota
=====================================  =====================  ===================================
Magic DRC, drc(full)                   0 errors               0 errors
Magic DRC, two abutted copies          0 plain, 0 mirrored    0 plain, 0 mirrored
KLayout DRC, kit deck                  no violation           no violation
KLayout DRC, two abutted copies        no violation           no violation
LVS (Magic extraction, netgen)         2 devices and 6 ports  25 devices and 8 ports match (35
                                       match                  drawn, 10 shorted dummies dropped)
Wiring capacitance (pex)               3.9 fF                 522 fF
=====================================  =====================  ===================================

The loop benches of the op-amp (bandpass_loop, summer_loop) do not yet run on the extracted
op-amp. Their saturation measure probes the schematic's device names (m.xota.xm2 and so on),
which the extracted netlist does not keep, and ngspice stops on the first missing device.
