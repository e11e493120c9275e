Row cells
=========

This page describes the cells of release 1, the row template they share, their device sizes, and how the generator draws them.

Cells of this release
---------------------

=======  ==================  ======  ======================================================  =================================
cell     ports               sites   function                                                state
=======  ==================  ======  ======================================================  =================================
INV_1    A, Y                6       Y = not A                                               built
INV_2    A, Y                10      Y = not A, with INV_1's devices doubled                 built
TIEHI    Y                   4       Y = 1, a pMOS held on by a diode-connected nMOS         built
TIELO    Y                   4       Y = 0, an nMOS held on by a diode-connected pMOS        built
MAJ3_1   A, B, C, Y          21      Y = at least two of A, B and C, a threshold gate on     built
                                     VGG
TAP      none                2       a substrate tap under VSS and a well tap under VDD      built
FILL     none                1       rails, bias lines, NWell and pSD only                   built
FA_1     A, B, CI, S, CO     75      S = A xor B xor CI, CO = at least two of A, B and CI,   built
                                     of three MAJ3_1 and two INV_1
BIASGEN  VDDX, VSS, IREF,    block   regulated VDD and the VGG bias for the rows, described  schematic only,
         VDD, VGG, VBB               on the BIASGEN page                                     ``censusgate:todo:BIASGEN``
=======  ==================  ======  ======================================================  =================================

Every row cell also has VDD, VSS, VGG and VBB. The widths are what ``make cells`` gives from the schematics and rules of this release.

``doc/datasheet.rst`` gives each cell's area, and the delay, energy and static power of each logic cell at the seven characterised corners, with each arc's worst corner. It also sets INV_1 beside the kit's ``sg13g2_inv_1``, run through the same characteriser at the same VDD. ``make datasheet`` writes it.

VBB in release 1
~~~~~~~~~~~~~~~~

No transistor of a release-1 cell connects to VBB, as the cells' schematics in ``cells/`` show. Each row cell carries the VBB line only so that abutted cells form one Metal2 line along the row, ready for MAJ3B_1 of release 2, which biases its isolated PWell from it. The Liberty files give VBB as 0 V.

In your block, tie the VBB line of every row to VSS at both row ends. You may join the lines to BIASGEN's VBB port instead, but that port holds only 5 pF of decoupling to VSS and is driven by nothing, so you then tie the port to VSS.

The row template
----------------

Every row cell is drawn on one template. Its numbers live in ``censusgate/template.py`` and in ``lef/censusgate_site.lef``.

======================  =====================================================
item                    value
======================  =====================================================
site                    ``censusgate_site``, CLASS CORE, 0.48 um wide
height                  5.88 um, 14 Metal1 tracks at 0.42 um
VSS rail                Metal1, 0.28 um wide, centred on the bottom edge
VDD rail                Metal1, 0.28 um wide, centred on the top edge
VGG line                Metal2, 0.20 um wide, on Metal1 track 1, across the cell
VBB line                Metal2, 0.20 um wide, on Metal1 track 13, across the cell
Metal2 tracks           vertical, 0.48 um pitch, 0.24 um offset
signal pins             Metal1, on tracks 3 to 11, each with a Via1 landing on a Metal2 track
NWell and pSD           the upper part, from 3.73 um up (see below)
boundary                prBoundary, boundary purpose, equal to the LEF size
======================  =====================================================

The generator derives the usable tracks from the kit's rules instead of taking them as fixed. A Metal1 wire is allowed on a track when it keeps the Metal1 space M1.b from both rails, which holds for tracks 1 to 13. A Via1 is allowed on tracks 2 to 12, where its Metal2 pad, stretched along the row, keeps the Metal2 space from VGG and VBB. Pins go only on tracks 3 to 11, where the router may turn that pad either way. The tests change a rule and check that the track lists move with it.

The cells have no ties of their own. The TAP cell ties NWell to VDD and the substrate to VSS.

The well edge and the isolated unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

MAJ3B_1 draws its nMOS in an isolated PWell, so the unit nMOS of the majority gates must fit in one row together with its nBuLay and NWell ring. The template keeps 14 tracks and raises the NWell edge instead. The generator derives the edge from the rule table and the widest finger the row must hold in an isolated PWell, 0.5 um, and draws every row cell with it. MAJ3_1's nMOS unit has fingers 0.3 um wide, so the row keeps room for a wider unit.

Stacked from the VSS edge, the nBuLay keeps half of NBL.c from the nBuLay of a facing row, whose VDD may be another net. The unit's Activ sits nmosi.b above the nBuLay's edge, and the row's NWell starts nmosi.c above the Activ, so that the row's NWell closes the ring at the top. The nMOS row of an ordinary cell then holds devices up to 3.12 um wide, and the pMOS row up to 1.54 um.

``make cells`` draws this stack twice in the sample block, in two rows that face each other across one VSS rail, and measures it on the drawing. The measured heights are in ``doc/isolated_fit.txt``, which ``make views`` copies from the build and a test compares with a fresh drawing. signoff's drc check runs the kit's decks on the block, so the two facing units are held to NBL.c, nmosi.b, nmosi.c and nmosi.d there.

Device sizes
------------

The logic cells run on the regulated VDD, which BIASGEN sets so that its pMOS monitor array carries Iref = 100 nA with its gate at VSS and its drain on a diode-connected nMOS array, and a replica of the pair gives VGG. Each array is 8 parallel strings of 8 units in series. The pMOS array's unit is the input pMOS of the majority gates (0.3 um by 2.295 um, from the MAJ3_1 sizing page), and the nMOS array's unit is the nMOS unit of their threshold devices. ``make corners`` solves the target VDD and VGG of each corner on these arrays, which it takes from BIASGEN's schematic, and writes them in ``signoff/corners.toml``. The section Target bias of the Specification page gives the bench.

=============  ==============  ==============  ================================================
cell           pMOS W/L (um)   nMOS W/L (um)   reason
=============  ==============  ==============  ================================================
INV_1          2 x 1.5 / 0.18  0.3 / 0.5       see below
INV_2          4 x 1.5 / 0.18  2 x 0.3 / 0.5   INV_1 doubled
TIEHI, TIELO   1.0 / 0.5       0.3 / 0.5       one device held on by the other, diode-connected
=============  ==============  ==============  ================================================

The inverter's sizes follow from three choices.

* The nMOS is 0.5 um long, not the kit's least 0.13 um. A short device leaks more at ff 125 C through drain-induced barrier lowering, and on a supply of a few hundred millivolts that leakage is a large share of the on current. An nMOS with its gate at VDD also carries far more current than a pMOS of the same W/L with its gate at VSS, because VDD is set by the pMOS and lies well above the voltage an nMOS needs for the same current. The nMOS is therefore the narrowest device that holds a contact, 0.3 um.
* The pMOS is two fingers of 1.5 um by 0.18 um, about 60 times the W/L of the unit pMOS. This holds the switching threshold between 0.46 and 0.50 of VDD at the four Liberty corners. An inverter whose threshold lies well below half of VDD switches early on a slow rising input, and its delay then falls to zero and below. The section Inverter slew study below gives the study that chose this pMOS.
* The inverter drives a majority gate's input much faster than the majority gate itself switches, at no static cost, since a CMOS inverter draws only leakage.

The TIE cells use a pMOS of 1.0 um by 0.5 um and the inverter's nMOS. A diode-connected device holds the gate of the other device at its own rail, so the output sits at the other rail through a device that is on.

Inverter slew study
-------------------

The first INV_1 had one pMOS of 1.0 um by 0.5 um. Its switching threshold lay at 0.36 of VDD at ff_125, so on a slow rising input its output fell before the input reached half of VDD. Its falling-output delay halved at an input slew of 7.26 ns, and the characteriser ended its tables there, while MAJ3_1 gives output slews up to 36 ns. An inverter after MAJ3_1 was then timed past the end of its table.

``python -m censusgate.char.slew_study`` (``make slew-study``) draws each candidate below with the generator and extracts it with ``signoff extract``. At the four Liberty corners it runs the characteriser's probe of each input, the static current of each input state and, for an inverter, a DC sweep of its switching threshold. It then judges each inverter beside a majority gate by the rule of ``make lib``: the library's slowest slew is the slowest that either cell gives into eight copies of its own input, and the inverter is timed inside its tables when its delay keeps half of its step value up to that slew at every corner. ``doc/inverter_slew.txt`` holds every figure of the run at commit fbf4ef3.

=============  =======================================  =====  ============  ====================  ==========================
candidate      devices (um)                             sites  input (fF)    threshold at ff_125   least halving slew (ns)
=============  =======================================  =====  ============  ====================  ==========================
INV_NARROW     pMOS 1.0/0.5, nMOS 0.3/0.5               4      5.34          0.363 of VDD          7.26, at ff_125
INV_WIDE       pMOS 4 x 1.5/0.5, nMOS 0.3/0.5           9      23.22         0.500 of VDD          524, the last probe
INV_SHORT      pMOS 2 x 1.5/0.18, nMOS 0.3/0.5          6      7.07          0.492 of VDD          335, at ff_125
INV_MINIMUM    pMOS 1.5/0.13, nMOS 0.3/0.5              5      4.00          0.470 of VDD          42.5, at ff_125
INV_STACKED    pMOS 2 x 1.5/0.5, two nMOS 0.3/0.5       6      not timed     not timed             not timed
               in series
=============  =======================================  =====  ============  ====================  ==========================

The study finds the following.

* INV_NARROW, the first INV_1, misses beside MAJ3_1, and it misses beside any majority gate. Its own slowest slew into eight copies of its input is 14.1 ns at ss_m40, already past its reach of 7.26 ns. A faster majority gate therefore cannot close the gap. MAJ3_BUFFERED, MAJ3_1 with two such inverters after its output, shows it: it cuts the majority gate's slowest slew from 36.0 ns to 11.8 ns at ss_m40, but the pair still misses. It takes 26 sites instead of 21, and its static current at ff_125 rises from 169 nA to 183 nA.
* INV_WIDE centres the threshold with a wider pMOS, but it takes 9 sites and 23.22 fF of input, four times the first inverter's, which every driver of it pays for.
* INV_SHORT centres the threshold with two short pMOS fingers. It takes 6 sites and 7.07 fF, and its least halving slew is nine times the library's slowest slew, 36.0 ns. Its static current at ss_125 rises from 0.47 to 0.70 nA, and stays within 1% elsewhere. Against MAJ3_1's 160 nA this is nothing.
* INV_MINIMUM closes the gap in 5 sites with 4.00 fF, on the kit's least pMOS length. Its reach at ff_125 lies only 18% above the library's slowest slew, so a slower majority gate of release 2 could pass it.
* INV_STACKED cannot be characterised. At ss_m40 the node between its two nMOS leaks so slowly that the probe's inner nodes do not settle within 5 us.

INV_1 is INV_SHORT, and INV_2 doubles its devices. The generator keeps a pin's wire clear of bridge pads, which the short pMOS first exposed (the section How the generator draws a cell), so INV_1 takes 6 sites and INV_2 10 sites. With them, ``make lib`` extends both inverters' tables to the library's slowest slew, and every slew that a table of the library gives lies inside the inverters' tables, which ``tests/test_views.py`` holds. MAJ3_1's own tables still end where its rising-input delay halves, before its own slowest output slew, so a MAJ3_1 driven by another through a heavy load is timed past its table (pending row ``censusgate:todo:majority_slew_range``).

MAJ3_1
------

MAJ3_1 is the three-input threshold gate of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 3.1). Three input pMOS units pull the sum line up, a threshold nMOS of 1.5 units on VGG pulls it down, and a skewed inverter drives Y from the sum line. The MAJ3_1 sizing page gives the study that chose these sizes.

==========  ============  ===================  ====================================================
device      model         W / L (um)           role
==========  ============  ===================  ====================================================
MPA to MPC  sg13_lv_pmos  0.3 / 2.295          input units, one for each of A, B and C
MNT         sg13_lv_nmos  3 x 0.3 / 6.36       threshold device, three fingers of the nMOS unit
MPI         sg13_lv_pmos  0.905 / 0.5          output inverter, skewed towards the pMOS
MNI         sg13_lv_nmos  0.3 / 0.5            output inverter
==========  ============  ===================  ====================================================

The input units and the threshold device's fingers are copies of the library's unit devices, which ``censusgate/units.py`` holds for every gate. BIASGEN's arrays, on which ``make corners`` solves the targets, are 64 copies of each unit, and a test holds them to it. A larger device is whole fingers of its unit, never a unit with its W and L rescaled and never a unit drawn as shorter sections in series. After the extraction, ``make lib`` runs ``python -m censusgate.unit_check MAJ3_1``. For each unit device of the CDL, it takes the extracted fingers of the same model on the same gate between the same two nets. The build stops when one of these fingers has another width or length than the unit's finger, or when their count differs from the CDL's finger count. A unit drawn as sections in series leaves fingers of another length on other nets, so the count on the unit's nets falls short.

The threshold device is drawn as the nMOS unit is, its three fingers stacked across the row under one straight poly, each on its own strip of Activ. Its gate joins VGG through its net's wire, a Via1 and a Metal2 drop to the VGG line. The pMOS row of the three input units and the inverter's pMOS sets the cell's width of 21 sites, 10.08 um. The cell takes 59.27 um2 (the figure MAJ3_1.area_um2 of ``signoff run signoff/central.toml``), against 8.39 um2 of gate area in its devices (MAJ3_1 sizing page). The MAJ3_1 area page gives each drawing the library has built and the bound that sets its width.

The kit's own cells give a three-input majority and a full adder in the areas of the table below, from ``make yardstick`` at commit a4ac5b2. ``make yardstick`` (``flow/yardstick/run.sh``) maps MAJ3_1's Verilog model, Y = AB + BC + AC, and FA_1's, S = A xor B xor CI and CO = AB + B CI + A CI, onto the kit's typical Liberty with Yosys (``synth``, then ``abc -liberty``), in one run for each cell. The kit has no full-adder cell, so ABC builds the full adder from smaller gates. The yardstick's tests prove each mapped netlist equal to its cell's model on the functions of the Liberty.

======  ==========  ==========================================================================
cell    area (um2)  kit cells that ABC chose
======  ==========  ==========================================================================
MAJ3_1  23.59       two sg13g2_nand2_1 and one sg13g2_o21ai_1
FA_1    48.95       one each of sg13g2_a21oi_1, sg13g2_a22oi_1, sg13g2_inv_1 and sg13g2_nand3_1,
                    and two sg13g2_nor2_1
======  ==========  ==========================================================================

MAJ3_1 is 2.51 times larger than the kit's majority. In return it draws at most 1.68 Iref at any input count and corner (MAJ3_1 sizing page), and it decides on a ratio of currents, which the specification's rows hold over corners and mismatch.

signoff's logic check runs MAJ3_1 after extraction at the nine corners of ``signoff/corners.toml`` with the corners' VDD and VGG. At the corners without Liberty, ``signoff/central.toml`` gives it 2 us for each input vector, because its sum line moves on half of Iref, and it states the output swing as within 10 mV of each rail. The Liberty of ``make lib`` gives its delays at the four Liberty corners.

FA_1
----

FA_1 is the full adder of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 4). Three majority gates and two inverters compute it, as ``cells/FA_1.cdl`` gives.

========  ======  ========================  ==========================
instance  cell    inputs                    output
========  ======  ========================  ==========================
XCARRY    MAJ3_1  A, B, CI                  CARRY, the carry
XNOT      INV_1   CARRY                     NOT_CARRY
XINNER    MAJ3_1  A, B, NOT_CARRY           INNER
XSUM      MAJ3_1  NOT_CARRY, CI, INNER      S
XOUT      INV_1   NOT_CARRY                 CO
========  ======  ========================  ==========================

The first majority gate drives only the inverter of NOT_CARRY. CO leaves the cell through its own inverter, so the inner gates see only their own loads. An input that reaches S through the carry passes three majority gates and an inverter, and at tt_27 such an arc takes about three times as long as MAJ3_1's arcs (Datasheet page). CO passes one majority gate and two inverters and takes a little longer than MAJ3_1.

The cell takes 75 sites, 36.00 um by 5.88 um, or 211.68 um2 (the figure FA_1.area_um2 of ``signoff run signoff/central.toml`` in ``.ci/run`` at commit 52f17fc), which is 4.32 times the kit's full adder of the yardstick above. Its three majority gates draw three times MAJ3_1's static current.

How FA_1 is drawn
~~~~~~~~~~~~~~~~~

A flat solve of FA_1's 22 devices reached no status in 580 s (Design review page, DR19). ``make cells`` therefore composes FA_1 from solved blocks, in ``censusgate/compose.py``.

1. The composer solves MAJ3_1 and INV_1 as it does for those cells and places their layouts unchanged, side by side in one row, each either way round. The blocks abut as any two row cells do, so signoff's abutment check covers their junctions.
2. A second CP-SAT model orders the five blocks and assigns the six nets between them. These are A, B and CI, which each reach two gates, and CARRY, NOT_CARRY and INNER.
3. Each net gets one horizontal wire on a track, on Metal2 or Metal3. Each of its pins gets a vertical Metal2 stub on the pin's own landing column, with a Via1 on the pin and, for a Metal3 wire, a Via2 at the wire.
4. The model keeps each stub clear of other nets' Metal2 wires and wires of one track and layer apart. It keeps every wire and stub clear of VGG, VBB, the blocks' own Metal2 and the landings of S and CO, where the router lands. Every wire ends at least half a Metal2 space inside the cell, so that an abutting cell keeps the space.
5. The objective is the number of Metal3 wires first, then the length of wire. The solver runs with one worker, seed 1 and a limit of 200,000 conflicts, and any status but OPTIMAL stops the build.

This is FA_1 as ``make cells`` draws it, with its two inverters at the left and S at the right.

.. image:: pictures/FA_1.png
   :alt: Layout of FA_1

The blocks' VGG drops stand in the way of Metal2 wires on the lower tracks, and with every wire held on Metal2 the model has no solution. NOT_CARRY, which reaches four pins, therefore runs on Metal3, and the other five nets on Metal2. The LEF gives the Metal2 and Metal3 of A, B and CI as part of their pins, and the rest as OBS. In a routed block, FA_1 therefore takes one Metal3 track from the router over most of its width.

Layouts
-------

``make pictures`` draws each row cell's layout into ``doc/pictures`` with the kit's layer properties, except Metal2, which it draws in violet so that the VGG and VBB lines show on white. Each picture names the cell above it and has a 1 um scale bar below it. The signal pins are labelled where they lie, and the rails and bias lines to the right of the cell. The pictures were rendered from the cells that ``make cells`` drew at commit 1db3b69, and FA_1's at commit a01f71f. This is MAJ3_1, with the pMOS row and its NWell at the top.

.. image:: pictures/MAJ3_1.png
   :alt: Layout of MAJ3_1

signoff's logic check simulates each cell after extraction at the nine corners of ``signoff/corners.toml`` with the corners' VDD and VGG, and every output settles within 10% of its rail there.

How the generator draws a cell
------------------------------

``make cells`` runs ``python -m censusgate.build``, which takes each cell through these steps.

1. ``censusgate/netlist.py`` reads the hand-written CDL in ``cells/NAME.cdl``. It refuses a device whose bulk is not its row's supply, a device that reaches the other row's supply, and anything it cannot parse, naming the file and line.
2. ``censusgate/solver.py`` builds one CP-SAT model of the cell. The model chooses for each device of several fingers whether its fingers stand side by side along the row or stack across it under one straight poly, offering a stack only where the row half holds it, and draws a device of a library unit's fingers as the unit is drawn. A unit device whose stack the row half cannot hold stops the build with the cell's and the device's names. The model orders the nMOS row and the pMOS row, chooses each device's orientation, shares a diffusion column between neighbours whose touching terminals are on one net and whose strips are equal in width and count, and aligns an nMOS and a pMOS on one input into one straight poly where their lengths and poly counts are equal. A row cell's tracks are those that every device's drawing leaves free. It gives every net that needs the channel between the rows a Metal1 track and a span, and every signal pin a landing on a distinct Metal2 track. It keeps wires on one track apart and keeps gate poly of the two rows apart. A contact strip passes a wire of another net either beside it or over a Metal2 bridge, which lands on Via1 pads one track below and one track above the wire. The pads stay on the pin tracks, clear of other wires, and each bridge keeps the Metal2 space from pin landings, bias drops and other bridges. A pad stands along the strip, so a pin's or a bias net's wire, which is as tall as its Via1 landing, keeps the Metal1 space from a pad one track away only if the two do not overlap along the row. The model therefore never bridges such a wire, and keeps such wires of other nets clear of the pads on the pads' own tracks and one track beyond. A gate on VGG or VBB joins its net's wire, which carries a Via1 on its own vertical Metal2 track and drops on Metal2 to the bias line. A gate on a bias net that has no via track left in the channel stops the build with the cell's and the device's names. The objective is the cell width in sites first, then the number of bridges, then the total wire length. The solver runs with one worker, seed 1 and a limit of 200,000 conflicts. Any status but OPTIMAL stops the build with the cell's name and the status.
3. ``censusgate/draw.py`` draws the solution with the PCells ``unit_mos`` and ``tap`` of the library ``censusgate``, adds the contact strips, gate contacts, wires, rails, VGG and VBB lines, well and implant, labels every port on metal in the top cell, flattens the cell and writes ``build/gds/NAME.gds``.
4. ``censusgate/lef.py`` writes ``build/lef/NAME.lef`` from the drawn layout. Each port's pin is the metal its label touches, and the rest of the metal goes under OBS.

Every length the generator uses comes from ``censusgate/rules.py``, which reads the kit's techParams and, for rules that file lacks, the DRC deck's default values, rounds each rule up to the 5 nm grid and stops on a missing file, a missing rule or a value that is not a positive number. The layer numbers come from the kit's layer properties, by the layer's name.

PCell library
-------------

The KLayout library ``censusgate`` holds three PCells. Each draws from the rule table, with its Activ's lower left at the origin.

=============  ==================================================  ==========================================================
PCell          parameters                                          draws
=============  ==================================================  ==========================================================
unit_mos       type (n or p), w, l, gates, left and right          fingers of Activ, straight GatPoly, contacts and Metal1
               contact, stacked (bool)                             strips, side by side or stacked across the row, with pSD
                                                                   and NWell for a pMOS
tap            kind (ntap or ptap), width in sites                 a tie of Activ, contacts and Metal1, with pSD or NWell
isolated_nmos  w, l, gates, ring width, ring tie (bool)            an nMOS and a PWell tie beside it, inside nBuLay and an
                                                                   NWell ring, with an optional NWell tie in the ring
=============  ==================================================  ==========================================================

The isolated nMOS puts its PWell tie left of the device, as tall as the device and long enough for the Activ and pSD areas. Its nBuLay encloses both by nmosi.b, and the NWell ring starts nmosi.c from them. The least ring, 0.85 um, reaches the nBuLay's edge and holds a ring tie. In a row you leave the ring tie out, because the row's NWell closes the ring and the TAP cells tie it.

The sample block
~~~~~~~~~~~~~~~~

``PCELL_SAMPLES`` is a block (LEF CLASS BLOCK) that places each PCell at its smallest size and at a large one, together with the two facing rows of the row fit. It also holds the fingers of the library's unit devices stacked, at two and at six fingers. Each stacked finger lies on its own strip of Activ under one straight poly, with the sources on the left column and the drains on the right. The library's nMOS unit is defined with its two fingers stacked this way. ``cells/PCELL_SAMPLES.cdl`` is the block's hand-written schematic.

==========  =============  ====  ===============  =======  ============
sample      PCell          type  finger W/L (um)  fingers  fingers lie
==========  =============  ====  ===============  =======  ============
NS, PS      unit_mos       n, p  0.3 / 0.13       1
NL, PL      unit_mos       n, p  2 / 4            4        side by side
SN2         unit_mos       n     0.3 / 6.36       2        stacked
SN6         unit_mos       n     0.3 / 6.36       6        stacked
SP2         unit_mos       p     0.3 / 2.295      2        stacked
SP6         unit_mos       p     0.3 / 2.295      6        stacked
IS          isolated_nmos  n     0.3 / 0.13       1
IL          isolated_nmos  n     2 / 4            4        side by side
FA, FB      isolated_nmos  n     0.5 / 6.36       2        side by side
==========  =============  ====  ===============  =======  ============

Each MOS has its own ports, named after the sample, and its gates are joined by a poly bar with a contact.

=======  ==========================================================
port     carries
=======  ==========================================================
G\_      the gates of the sample named after it, for example G_SN6
D\_      the drains
S\_      the sources
B\_      the PWell tie of IS, IL, FA and FB
R\_      the NWell ring tie of IS and IL
VSS      the substrate ties of the nMOS band and the fit rows' rail
VDD      the NWell ties of the pMOS band
VDD_A    the VDD rail of the upper fit row
VDD_B    the VDD rail of the lower fit row
=======  ==========================================================

The nMOS band and the pMOS band each have a tie at both ends and a third between the large device and the stacked ones, so that no device lies more than 20 um from a tie.

signoff runs drc, lvs, pex and lef on the block. It has no logic, so a bench stands in. ``benches/pcell_samples/on_off.sp`` drives one copy with every gate on and one with every gate off, and a row of ``signoff/central.toml`` asks at least 10 for each device's on current over its off current at each corner. A cut gate or a shorted channel gives about 1. The lowest ratio is 75.3, for both stacked nMOS samples at ff_125 (``signoff sim signoff/central.toml pcell_samples --corner ff_125``).

Magic's extraction keeps the isolated PWell apart from the substrate, so each isolated nMOS is compared with its own body net. The kit's KLayout LVS was not run on the block, because signoff's lvs serves it.

What the generator does not draw yet
------------------------------------

The generator reaches a bias line only from a gate. A source or drain on VGG or VBB, which no cell of the plan has, stops the build when the schematic is read. The isolated PWell of MAJ3B_1 and its connection to VBB come with that cell in release 2.
