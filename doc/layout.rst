Notch-core layout
=================

Design
------

The notch core is drawn as one Magic cell, ``notch_core``, built by ``layout/notch_core.tcl`` from
three parts: the MIM array of both switched-capacitor stages (``layout/array.tcl``), one row of the
32 transmission gates, and the two op-amps. The leaf cells ``tgate`` and ``sc_ota`` come from their
own scripts (``layout/tgate.tcl``, ``layout/sc_ota.tcl``) and are placed as instances. Every wire is
a straight run listed in the scripts, and every unit capacitor is the kit generator's
``sky130_fd_pr__cap_mim_m3_1`` at W = L = 4.5 um with its default 0.2 um bottom-plate surround.

The cell is 309 um wide and 295 um high. From the top down it contains:

========================== ============== ==================================================
Part                       Height (um)    Contents
========================== ============== ==================================================
MIM array                  100.6 to 294.6 28 columns by 32 rows of units, 712 signal units
                                          and 184 dummies
channel                    74.2 to 98.2   31 horizontal met3 tracks at 0.8 um pitch (centres)
switch row                 68.6 to 72.6   32 ``tgate`` cells in four groups of eight
phase lines                64.8 to 67.8   phi1, phi1b, phi2, phi2b in met3
op-amps                    0 to 63.2      summer op-amp (mirrored) left of the seam, band-pass
                                          op-amp right of it
========================== ============== ==================================================

The p half of the core lies left of the vertical seam at x = 150.87 um and the n half is its mirror
image, with every p net swapped for its n net. The switch groups are, left to right: band-pass p,
summer p, summer n, band-pass n. The op-amps sit with their pins within 17 um of the seam, so that
the channel tracks of both halves reach them over a short distance. The vdd strap runs up the left edge
and the vss strap up the right edge, both in met1, joining the rails of the switch row and of the
op-amps, and vss continues to the channel tracks that tie the dummies and shields.

Ports
-----

Every port is a Magic port label on metal in the top cell, in the order of ``.subckt notch_core``.

========== ======= ==========================================================
Port       Layer   Place
========== ======= ==========================================================
vdd        met1    left strap
vss        met1    right strap
xp, xn     met3    own channel tracks, left end
outp, outn met3    own channel tracks (summer output), left end
ib_bp      met2    stub on the band-pass op-amp's ibias pin
ib_sum     met2    stub on the summer op-amp's ibias pin
vcm        met3    channel track, left end
phi1,      met3    phase lines, left end
phi1b,
phi2,
phi2b
========== ======= ==========================================================

Array
-----

Character map
~~~~~~~~~~~~~

The map of the p half is written in ``layout/array.tcl``, row 0 at the top and column 0 at the
outer edge. A ring of dummy units surrounds both halves.

================ ================================ ================================
Letter           Band-pass                        Summer
================ ================================ ================================
A                c1 (150 units)                   
B                c2 (78)                          
I                cin (8)                          
D                cdamp (64)                       
L                cloop (4)                        
O                cload (24)                       
S                                                 cint (4)
X, P, Q                                           cx, cbp, cdamp (8 each)
``.``            dummy, both plates on vss        dummy, both plates on vss
================ ================================ ================================

::

    .DBAAA.AADBBO
    .DBAAASAADBBO
    .DBAAASAADBBO
    .DBAAAQAADBBO
    .DBAAAXAADBBO
    .DBAAAPAADBBO
    .DBAAAQAADBBO
    .DBAAAXAADBBO
    .DBAAAPAADBBO
    .DBAAAQAADBDO
    .DBAAAXAADBDO
    .DBAAAPAADBDO
    .DBAAAQAADBD.
    .IBAAAXAADBI.
    LIBAAAPAADBIL
    LIBDAAPAAABIL
    .IBDAAXAAABI.
    .DBDAAQAAABD.
    ODBDAAPAAABD.
    ODBDAAXAAABD.
    ODBDAAQAAABD.
    OBBDAAPAAABD.
    OBBDAAXAAABD.
    OBBDAAQAAABD.
    OBBDAAPAAABD.
    OBBDAAXAAABD.
    OBBDAAQAAABD.
    OBBDAASAAABD.
    OBBDAASAAABD.
    OBBDAA.AAABD.

Every capacitor's units are point-symmetric about the centre of the half, so all capacitors of
one side share one centroid and a linear gradient leaves their ratios unchanged. The script
checks that symmetry and compares each letter's count with the ``mult`` of its instance in
``spice/bandpass.spice`` and ``spice/summer.spice`` before it draws anything.

The summer occupies the middle column, mirrored about the middle row, with cint at both ends of
its column next to the summer's own damping capacitor. c1 fills the four columns beside it and
half of the two next ones. c2 lies further out, and cdamp units (bottom plate on vcm) fill the
other halves of those two columns. c1's bottom plates (vgp) face c2's (bpp) only where a c1 half
column meets the c2 column beside it, across a channel widened by 5 um. cin sits inside the cdamp runs of columns 1 and 11. cloop
and cload share the outer columns with dummies, and both cloop units of a column have dummies
above and below them.

Wires
~~~~~

Bottom plates are met3, top plates met4. The wiring of each column is derived from the map by the
script, with these rules:

- Bottom plates reach met2 tracks under their column through via2 beside the MIM layer, one
  track a net, and the tracks leave the array at its bottom edge. Plates of one net that are
  neighbours in a column are joined across the row gap in met3. A column with more than three
  bottom-plate nets extends every plate to the right to carry the extra tracks.
- The top plates of one net down a column are joined by a met4 spine. The floating node (c1, c2)
  and the tops of cin and cdamp (swp) are each joined across the columns by met5 straps in one row
  gap (flp below row 26, swp below row 14), in two pieces on either side of the summer column,
  whose bottom-plate tracks would otherwise lie under the straps. flp runs that start at the top
  row join the nearest whole c1 or c2 column by a met5 strap above the map.
- Every other top-plate run leaves its lowest unit by one met4 stub into the channel on the
  column's left, and a met3 track there takes it down. The deepest exit lies nearest the column,
  so no stub crosses a track, and vss shields lie between every two tracks and on both sides.
  The floating node leaves each strap piece by one drop in such a channel, with no shield.
- Dummies have the top plate tied to the bottom plate. The ring's top row and side columns are
  joined in met3 and its bottom row in met4, and vss plates of the map reach the ring in met3.
- Unrelated met3 keeps 1.34 um from the MIM layer (capm.11), which sets the 1.3 um gap between a
  channel and the next column. A column whose bottom plates carry x or the summer's signals (cin,
  the summer column) keeps 4 um more from the floating node's top plates in the next column.

Channel and switch row
~~~~~~~~~~~~~~~~~~~~~~

Each net has one met3 track in the channel, as long as its endpoints. Array exits come down to
their tracks in met2, and switch pins and op-amp pins come up in met4 from a via stack on the
pin, so the two families never meet. The track order, top to bottom, is vss, swp, swn, flp, fln, ltp,
ltn, vgp, vgn, vcm, topp, topn, svgp, svgn, vss, and then the driven nets bpp, bpn, lbp, lbn,
ibp, ibn, xp, xn, bxp, bxn, bbp, bbn, bdp, bdn, outp, outn. The sensitive nodes thus lie between
quiet tracks, and each floating-node track has only the other half's tracks beside it, which run
along it nowhere. The gate pins of the switches drop in met2 to the phase lines under the row.

Checks
------

``make layout`` writes ``build/layout/notch_core.gds`` and the ``.mag`` files of every cell, and
``make netlists`` writes ``build/netlist/notch_core_flat.spice``, the notch core flattened from the
SPICE levels and the leaf netlists by ``tcl/flatten.tcl``. The SPICE levels of the two stages carry
no estimated wire loads, since the drawn core is compared with them and its wiring comes from the
extraction.

``signoff run signoff/notch_core.toml`` on the drawn core passes lock, drc (the kit's KLayout deck
and Magic's full rules, zero errors), lvs (a match) and pex. The extracted netlist holds 896 MIM
units, 134 transistors and 5526 fF of wiring capacitance (notch_core.wiring_fF), of which 2315 fF
is the plate-to-plate fringe that the extraction adds to the units. The cell's area is
91102 um2 (notch_core.area_um2). The configuration's one row is listed in Results. Its bench,
``benches/notch_core.sp``, drives the core alone at its ports: 0.5 uA sinks on ib_bp and ib_sum,
vcm from 0.65 V through 10 kOhm onto 2 pF of MIM, and the four phases from pulse sources 250 ns
apart (the clock generator's non-overlap at tt) through 1 kOhm with 20 ns edges. The channel's
notch bench runs the same extracted core from the bias block and the clock generator, which are
not drawn.

Couplings
---------

``tclsh tcl/couplings.tcl build/extracted/notch_core.spice`` reads the extracted netlist of the
same run and sums the wiring capacitors between the sensitive node pairs. The extraction adds a
plate-to-plate fringe of about 2.8 fF to every band-pass unit and 2.4 fF to every summer unit.
Only its spread between the capacitors of one stage moves a ratio, so for a pair that spans a
capacitor the table gives the excess over that stage's mean fringe a unit. The cost is the
first-order residual at the notch from the charge equations with ideal op-amps. Costs have signs
and add as vectors, so they partly cancel, and the simulated rejection is the figure that counts.

================================== ========== ===== ========== ========== ==========
Pair                               Extracted  Units Excess     Cost       Residual
                                   (fF)             (fF)       (%/fF)     (%)
================================== ========== ===== ========== ========== ==========
vgp to outp (bpp), same side       1.52       0     1.52       0.15       0.23
vgn to outn (bpn), same side       1.41       0     1.41       0.15       0.21
vgp to bpn, cross side             0.11       0     0.11       0.15       0.02
vgn to bpp, cross side             0.20       0     0.20       0.15       0.03
across cloop, p                    10.25      4     -0.82      1.0        -0.82
across cloop, n                    10.26      4     -0.81      1.0        -0.81
across cloop, cross side           0.00       0     0.00       1.0        0.00
across cin, p                      21.95      8     -0.20      0.3        -0.06
across cin, n                      21.95      8     -0.20      0.3        -0.06
across cin, cross side             0.00       0     0.00       0.3        0.00
floating node to ibp and bxp, p    0.87       0     0.87       0.3        0.26
floating node to ibn and bxn, n    0.87       0     0.87       0.3        0.26
across summer cx, p and n          18.84      8     -0.08      0.3        -0.02
across summer cbp, p and n         19.19      8     0.27       0.3        0.08
summer tops, cross side            0.00       0     0.00       0.3        0.00
floating node flp to ground        52.00      0     52.00      0.008      0.42
floating node fln to ground        52.09      0     52.09      0.008      0.42
cdamp top swp to ground            35.63      0     35.63      0.05       1.78
cdamp top swn to ground            31.02      0     31.02      0.05       1.55
================================== ========== ===== ========== ========== ==========

The summer's own damping capacitor scales both of its weights together, which leaves the notch
where it is, so it has no row. Ground is vss, vcm and vdd for the floating node, and vss and vdd
for swp, whose coupling to vcm is cdamp itself.

Most of the floating node's and swp's capacitance to ground is not wiring but a share of every
unit on the node, 0.23 fF a unit on the floating node (228 units) and 0.49 fF a unit on swp (72
units, with its two short exits and its channel track). Magic gives each top plate that share to
the substrate through the perimeter of its met4, which in the real structure ends over its own
bottom plate 0.4 um inside that plate's edge, so the extraction may overstate it.

Magic extracts the met4 of every top plate like any other met4. Its sky130 rules place the MIM
layer out of the plane order, below metal3, so what the extraction can miss is the MIM layer's own
edge, a 0.2 um film that reaches 0.2 um beyond the met4. Facing the nearest unrelated metal, the
next unit's bottom plate 1.4 um away, that edge couples less than 0.01 fF. No cloop top plate
faces a unit other than a dummy or the other cloop unit, no cin top plate faces anything but
cdamp or cin (whose tops are the same net), and the summer's tops face only each other and cint,
so the missed couplings on the costly pairs stay below 0.05 fF each. No met4 of another net runs
over a top plate.

Results
-------

The table gives the notch bench's rejection at 50 Hz relative to its 10 Hz gain. The extracted
figures are those of ``signoff run signoff/notch_core.toml``, and the schematic figures come from
``signoff sim signoff/notch_core.toml notch --corner C --schematic`` on the same commit, where the
schematic is the flat netlist without estimated wire loads. The bias block and the clock
generator are schematics in both.

========== ================ ================
Corner     Schematic (dB)   Extracted (dB)
========== ================ ================
tt         58.09            44.32
ss_cold    56.85            45.13
ff_hot     58.34            42.60
========== ================ ================

The specification's limit on the extracted core alone is 30 dB. In the channel configuration,
``signoff sim signoff/rosnotch.toml notch --corner tt`` simulates the same extracted netlist (its
deck holds the netlist that Magic extracted) and gives 44.32 dB of rejection and a 10 Hz gain of
-0.114 dB, against the project's limits of 40 dB and 0.2 dB. With the extracted core as the front
end's sampling load, ``signoff sim signoff/rosnotch.toml settle --corner tt`` gives a settling
error of 0.0040 % at the end of phi1, against 0.05 %.

The flattened netlist names the inner nets with underscores, as the extraction does
(``xbandpass_xnetwork_flp``), so the channel benches set the initial conditions of the drawn core
through the channel instance with one set of names, whether the core is extracted or, with
``--schematic``, the flat netlist.
