# censusgate

censusgate is a cell library for IHP SG13G2 for logic that runs on nanoamps, such as in-pixel logic of detector and imager front-ends. It re-makes the subthreshold current-mode threshold-logic gate of the paper on threshold-logic gates of subthreshold MOSFET circuits (section 3) as generated cells. Every row cell is drawn from Python on `klayout.db`, with device order and wiring tracks chosen by a CP-SAT model, and is checked with the kit's decks.

## What you get

| view | where | written by |
|---|---|---|
| hand-written schematics (CDL) | `cells/NAME.cdl` | hand |
| Verilog function models | `cells/NAME.v` | hand |
| layouts (GDS) | `build/gds/NAME.gds` | `make cells` |
| LEF abstracts and the site | `lef/` (committed), `build/lef/` (fresh) | `make cells`, copied by `make views` |
| target bias of each corner | `signoff/corners.toml`, `signoff/extended_corners.toml` | `make corners` |
| Liberty at tt_27, ss_125, ff_125 and ss_m40 | `lib/CORNER/censusgate_CORNER.lib` (committed), `build/lib/` (fresh) | `make lib`, copied by `make views` |
| Verilog models with specify delays from the tt_27 Liberty | `verilog/NAME.v` (committed), `build/verilog/` (fresh) | `make lib`, copied by `make views` |
| Liberty at tt_m40, tt_150 and ff_150 | `build/lib-extended/` | `make lib-extended` |
| datasheet of the cells at seven corners, with INV_1 beside the kit's `sg13g2_inv_1` | `doc/datasheet.rst` | `make datasheet` |
| KLayout PCell library `censusgate` | `censusgate/pcells.py` | hand |
| sample block of the PCells (GDS and LEF) | `build/gds/PCELL_SAMPLES.gds`, `lef/PCELL_SAMPLES.lef` | `make cells` |
| heights of the isolated unit nMOS in a row | `doc/isolated_fit.txt` | `make cells`, copied by `make views` |
| layout pictures of the row cells | `doc/pictures/NAME.png` | `make pictures` |
| MAJ3_1 sizing study | `doc/maj3_sizing.rst`, `doc/maj3_sizing.txt` | `make sizing` |
| the inverter slew study, which chose the inverters' pMOS | `doc/inverter_slew.txt` | `make slew-study` |
| MAJ3_1's area in each drawing built, with the bound on its width | `doc/maj3_area.rst` | hand, from the runs it names |
| MAJ3_1's specification figures at each corner | `doc/maj3_rows.txt` | `make rows`, after `make` |
| FA_1's specification figures at each corner, against MAJ3_1's | `doc/fa1_rows.txt` | `make rows`, after `make` |
| BIASGEN's schematic, the regulated supply and bias generator | `blocks/biasgen/BIASGEN.cdl` | hand |
| BIASGEN's design page | `doc/biasgen.rst` | hand, from the runs it names |
| BIASGEN's regulation figures at each corner, VDDX and load, and its step figures at each corner, VDDX and pair of steps | `doc/biasgen_rows.txt` | `make rows`, after `make` and `make lib-extended` |
| The single-loop BIASGEN's figures on the same step bench | `doc/biasgen_steps_before.txt` | `make steps-before` |
| BIASGEN's return ratios at VDD and at R with their phase margins, and the study of VDD's decoupling | `doc/biasgen_loop.txt`, `doc/biasgen_compensation.txt` | `make loop` |
| BIASGEN's rated load, its rail current and the VGG decoupling it needs at each gating corner | `doc/biasgen_load.txt` | `make biasgen-load` |

Release 1 has these row cells so far. Every row cell also has the ports VDD, VSS, VGG and VBB.

| cell | ports | function |
|---|---|---|
| INV_1 | A, Y | Y = not A |
| INV_2 | A, Y | Y = not A, twice the drive |
| TIEHI | Y | Y = 1 |
| TIELO | Y | Y = 0 |
| MAJ3_1 | A, B, C, Y | Y = at least two of A, B and C |
| FA_1 | A, B, CI, S, CO | full adder, S = A xor B xor CI, CO = at least two of A, B and CI |
| TAP | none | ties NWell to VDD and the substrate to VSS |
| FILL | none | fills one site |

FA_1 is composed of three MAJ3_1 and two INV_1 layouts, and its LEF gives Metal2 and Metal3 inside the cell (Row cells page, section FA_1).

`doc/cells.rst` describes the cells of this release, what to do with VBB, the row template, the PCells and the device sizes, and `doc/specification.rst` the rows the library is held to. MAJ3_1 runs only with VDD and VGG from BIASGEN, which `doc/biasgen.rst` describes. BIASGEN is designed on its schematic and not drawn yet (`censusgate:todo:BIASGEN`), and its rows run on the schematic. MAJ3_1's rows run with ideal bias from `signoff/corners.toml`. `signoff/pending` lists every cell, view, specification row and fault that is not built or not met yet.

## Tools you need

These tools must be on the machine before you start.

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic and the other checks of `signoff/central.toml` |
| Python 3.11 or later, with `venv` (Debian's `python3-venv`) | the generator and the tests |
| GNU make and `patch` | the build, and the seeded faults |
| ngspice 45 | the corner bench |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rules, layers and device models |

The build installs the Python packages it imports (KLayout 0.30 as the module `klayout`, OR-Tools CP-SAT as `ortools`, pytest, and pytest-xdist) into `.venv` from `pyproject.toml`. It does so on the first `make` or `make test`, and again whenever `pyproject.toml` is newer than the install.

pytest runs the tests on one worker for each core that it may use, so `taskset -c 0,1` gives two workers. To run a single test in one process, add `-n 0` to the pytest command.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

On a fresh clone these two commands do all the set-up.

| command | does |
|---|---|
| `make` | makes `.venv` if needed, builds the library and signs it off |
| `make test` | makes `.venv` if needed, runs the tests, then `make` |

`.ci/run` installs the Debian packages above and then calls `make test`.

These targets serve while you work on the library.

| target | does |
|---|---|
| `make cells` | draws every row cell and the PCell sample block into `build/gds` and `build/lef` |
| `make views` | copies the freshly built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, and the row-fit report into `doc/`, for a commit |
| `make lib` | extracts the row cells, checks the extracted unit devices of MAJ3_1 and FA_1 against the library's unit, and characterises the cells into `build/lib` and `build/verilog` (7 minutes on 8 cores and 23 minutes on 2, most of it for FA_1, by the CI budget section of the Specification page) |
| `make lib-extended` | characterises tt_m40, tt_150 and ff_150 into `build/lib-extended`, checks them with `signoff/extended.toml`, and runs BIASGEN's rows at 150 C |
| `make datasheet` | characterises the kit's `sg13g2_inv_1` at the seven corners into `build/lib-kit`, writes `doc/datasheet.rst` and saves its extended and kit Liberty in `tests/fixtures/datasheet`, after `make lib-extended` (about 26 minutes on 3 workers, `make lib` and `make lib-extended` included, as the sum of its steps run one by one at commit 5406bd2, 25 of them in the characteriser, most of that for FA_1) |
| `make corners` | solves each corner's target VDD and VGG with ngspice on BIASGEN's pMOS monitor array and diode-connected nMOS array, taken from `blocks/biasgen/BIASGEN.cdl`, and writes them with the target-bias, VGG disturbance and quiet-gates rows' limits into `signoff/corners.toml` and `signoff/extended_corners.toml`; CI only compares them |
| `make pictures` | renders each row cell's layout into `doc/pictures` |
| `make sizing` | reruns the MAJ3_1 sizing study into `doc/maj3_sizing.txt` (about 5 minutes) |
| `make rows` | tabulates MAJ3_1's, FA_1's and BIASGEN's specification figures from the last sign-off and the last `make lib-extended` into `doc/maj3_rows.txt`, `doc/fa1_rows.txt` and `doc/biasgen_rows.txt`, and saves the runs' values in `tests/fixtures/rows` for the tests that compare them |
| `make loop` | runs BIASGEN's return ratios at VDD and at R at every corner, VDDX and load into `doc/biasgen_loop.txt`, and the study of VDD's decoupling into `doc/biasgen_compensation.txt` (about a minute and a half on 4 workers, after `make lib`) |
| `make steps-before` | runs BIASGEN's step bench on the single-loop BIASGEN of commit 6607361 and tabulates it into `doc/biasgen_steps_before.txt` (about 2 minutes on 8 cores) |
| `make biasgen-load` | extracts MAJ3_1 and INV_1 and tabulates BIASGEN's rated load and the VGG decoupling it needs into `doc/biasgen_load.txt` (about 40 s) |
| `make slew-study` | draws, extracts and probes the inverter and majority candidates of the inverter slew study into `doc/inverter_slew.txt` |
| `make yardstick` | maps MAJ3_1's and FA_1's Verilog models onto the kit's cells with Yosys and ABC, one run for each cell, and prints each cell's mapped area and the kit cells that ABC chose (Row cells page, section MAJ3_1) |
| `make pending` | prints the open rows, and checks that every pending key the docs name stands in `signoff/pending` |

## Using the cells

The cells sit in rows of the site `censusgate_site` (0.48 um by 5.88 um). The Metal1 rails carry VSS at the bottom edge and the regulated VDD at the top edge. VGG and VBB run along each row on Metal2, so abutted cells join them as the rails join the supplies. Signal pins lie on Metal1 tracks 3 to 11, each with a landing for a Via1 on a vertical Metal2 track.

Every row cell has four supply pins. VGG is a bias supply and VBB the p-well bias, so the LEF and the Liberty give them the types of a supply, as the table shows.

| pin | LEF USE | Liberty pg_type | block net |
|---|---|---|---|
| VDD | POWER | primary_power | BIASGEN's VDD |
| VSS | GROUND | primary_ground | VSS |
| VGG | POWER | primary_power | BIASGEN's VGG |
| VBB | GROUND | pwell | VSS in release 1 |

In OpenROAD you join the pins to their nets before you build the power grid.

```tcl
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VGG -pin_pattern {^VGG$} -power
add_global_connection -net VBB -pin_pattern {^VBB$} -ground
global_connect
```

These connections serve a block of up to 64 majority gates on one BIASGEN. A larger block splits its rows into groups of at most 64 majority gates, each group with its own BIASGEN and its own VDD and VGG nets. Two rows that meet at a VDD rail share it, so they belong to the same group. You join each group's pins to its own nets with `add_global_connection -region` or `-inst_pattern`. Two BIASGEN never drive one VDD or VGG net, for the reason that the Specification page gives in its section Rated load.

Join the VGG track of each row at the row ends to the VGG of its group's BIASGEN.

No transistor of a release-1 cell uses VBB, and the Liberty gives it as 0 V. Tie each row's VBB line to VSS at both row ends. If you join the lines to BIASGEN's VBB port instead, tie that port to VSS too, because it holds only 5 pF of decoupling and nothing drives it. MAJ3B_1 of release 2 will bias its isolated p-well from VBB.

The cells have no well or substrate ties of their own. Place TAP cells along each row so that no transistor lies more than 20 um from a TAP, as the kit's latch-up rules LU.a and LU.b ask. The LEF gives TAP the class CORE WELLTAP, FILL CORE SPACER, TIEHI CORE TIEHIGH and TIELO CORE TIELOW.

Each Liberty file holds its corner's VDD, temperature and bias, with each supply pin's voltage in `voltage_map`. Delays are timed from 50% of the input to 50% of the output, and slews from 20% to 80%, in ns, fF, pW and fJ. Each cell's tables span loads up to eight copies of its own input, and slews up to the slowest that any cell of the library gives into its own heaviest table load at any corner, so that a cell driven by another is timed inside its table. The slews never go past the slew at which the cell's own delay into the lightest load halves at some corner, so every entry is positive. MAJ3_1's rising-input delay falls towards zero at slow slews, since its input pMOS turns off close to VSS. Each MAJ3_1 arc holds under `when` the side inputs that let it switch (for A: B and C unequal), with the delay of the slower of the two. FA_1's carry CO has such an arc from each input. Its sum S is unate in no input, so each input has two arcs to S, one for each sense. Each holds under `when` the two side states of its sense (for S following A: B and CI equal), with the delay of the slower of the two, and its energy and its path in the Verilog model's `specify` block name the same condition. The inverters keep their switching threshold near half of VDD at every corner, so their tables reach the library's slowest slew, and every slew that a table of the library gives lies inside the inverters' tables (the section Inverter slew study of the cells page). MAJ3_1's and FA_1's own tables end at 29.08 and 29.44 ns, where their delays halve, while MAJ3_1 gives slews up to 36 ns and FA_1's sum up to 95 ns into their heaviest loads. A majority gate or full adder that another drives through a heavy load is therefore timed by extrapolation, which OpenSTA reports as a max slew violation at the driven input (pending row `censusgate:todo:majority_slew_range`).

Each input's `max_transition` is the last slew of its own tables. Each output's `max_transition`, and the library's `default_max_transition`, is the slowest slew that any table of the library accepts, and each output's `max_capacitance` is its heaviest table load. OpenSTA therefore reports a slew past the end of a table in `report_check_types -max_slew` instead of extrapolating without a word.

To draw with the PCells in the KLayout application, start it with `KLAYOUT_PATH` naming the folder `klayout/tech` of this repository (after the kit's own folder, if you use its PCells too), and keep `PDK_ROOT` set. The autorun macro `klayout/tech/pymacros/censusgate.lym` puts the package on Python's path and imports `censusgate.pcells`, which registers the library `censusgate` with the PCells `unit_mos`, `tap` and `isolated_nmos`.
