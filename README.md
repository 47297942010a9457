# droopguard

droopguard lays out upset-tolerant footed domino gates for IHP SG13G2 at 1.2 V and signs them off. Each gate is a bit slice of a pitch-matched datapath. Slices are drawn from `sg13_lv_nmos` and `sg13_lv_pmos` devices, carry their own closed ptap and ntap rings, and tile by abutment, every second bit mirrored about the horizontal axis.

The cells, their layout, CDL and LEF views, the Liberty and Verilog views of `dg_and3_1` at tt and ss, and the hold bench of the AND3 are built. The views of the other cells, the other benches, the sizing loop and the studies of the plan are not built yet; each stands as a row in `signoff/pending`.

## 1. Design

A slice has VSS on its bottom edge and VDD on its top edge, NMOS below the N-well edge and PMOS above it. Data crosses the slice on horizontal Metal2 tracks, inputs entering on the left edge and the output leaving on the right edge. The clock runs vertically through a column on a Metal3 spine. Metal4 and above are left to the block that uses the datapath.

Every logic slice is a footed domino gate: a precharge PMOS from VDD to the dynamic node `x`, the pull-down network over a foot NMOS, a keeper PMOS from VDD to `x` gated by `Y`, and a static inverter from `x` to `Y`. Internal nodes are `n1`, `n2` and `n3`, counted from `x` downwards, and are labelled in the layout so that extracted netlists keep their names.

The cells built so far are listed in the following table.

| Cell         | Function           | Size (um)     | Notes                                   |
|--------------|--------------------|---------------|-----------------------------------------|
| `dg_and3_1`  | Y = CLK A B C      | 7.68 x 6.72   | keeper, precharge PMOS on `n1`          |
| `dg_oa21_1`  | Y = CLK (A+B) C    | 7.68 x 6.72   | keeper, precharge PMOS on `n1`          |
| `dg_oa211_1` | Y = CLK A (B+C) D  | 7.68 x 6.72   | keeper, precharge PMOS on `n1`          |
| `dg_end`     | none               | 7.68 x 1.44   | closes the ring, rail and spine of a column at a VSS edge |
| `dg_stack8`  | three cascaded columns of eight bits | 23.04 x 56.64 | `dg_and3_1`, `dg_oa21_1` and `dg_oa211_1`, with end slices |

The bit pitch is 14 Metal2 tracks of 0.48 um (6.72 um). Every geometry number of the slices, with its reason, is in `cells/template.toml`; every circuit and device size is in `cells/cells.toml`.

Data pins sit on fixed Metal2 tracks, counted from the VSS edge, as given in the following table. An output abuts the input of the next column on the same track.

| Pin | Track | Centre (um) | Edge  |
|-----|-------|-------------|-------|
| A   | 5     | 2.64        | left  |
| B   | 4     | 2.16        | left  |
| C   | 3     | 1.68        | left  |
| D   | 0     | 0.24        | left  |
| Y   | 5     | 2.64        | right |

In the AND3 and the OA21 every pull-down device lies in one column on its side, with its gate pad at the left on the track of its input. The OA21 folds its parallel pair about X, so that A and B share the X diffusion and both `n1` diffusions meet on the Metal2 that rises to the `n1` precharge device. The OA211 network has no single diffusion path. It is drawn as a folded column of C, B and A and a second column of D and the foot, and D enters on track 0, under both columns.

### 1.1 Stack

`dg_stack8` places the three central cells as columns of eight bits, every odd bit mirrored, with an end slice at the top and the bottom of each column. The Y of a column abuts the A of the next, so each bit is three cascaded domino stages on one clock phase, Y2 = CLK (A0 B0 C0 + B1) C1 (B2 + C2) D2 in the names of the following table. Its CDL is assembled from the columns' CDL, one instance per slice, and leaves out the end slices, which have no devices.

The stack's pins are named after the column (0 to 2 from the left) and the bit (0 to 7), as given in the following table.

| Pin        | Column       | Use                                                     |
|------------|--------------|---------------------------------------------------------|
| `A0_b`, `B0_b`, `C0_b` | 0 (`dg_and3_1`)  | inputs                                  |
| `B1_b`, `C1_b`         | 1 (`dg_oa21_1`)  | inputs, on the column's left edge inside the block |
| `B2_b`, `C2_b`, `D2_b` | 2 (`dg_oa211_1`) | inputs, on the column's left edge inside the block |
| `Y2_b`                 | 2            | output                                      |
| `CLK0` to `CLK2`       | each column  | the column's Metal3 spine                   |
| `VDD`, `VSS`           | all          | Metal1 rails on the bit edges, one piece per edge, joined by the block's power grid |

The nets between columns are labelled `y0_b` and `y1_b`. In the netlist that `signoff extract` writes, a slice's inner nets keep their names behind the instance name, for example `x0_3_x` for X of column 0 in bit 3. The rails of the stack are cut at every bit edge, so the sign-off configuration declares VDD and VSS as joined by the level above.

## 2. Input timing

Every logic slice assumes the inputs of a domino stage, in the rules of the following table. They hold for static inputs and for the outputs of an earlier domino stage alike.

| Rule | Reason |
|------|--------|
| While CLK is high, an input is low or rising, never falling | a falling input during evaluate is a non-monotonic input, which a domino gate cannot undo |
| A true input stays high until CLK falls | after a true evaluate only the pull-down holds X low; an input that falls early lets leakage lift X until Y falls |
| An input falls only while CLK is low, and settles before the setup time | setup is characterised with a whole parallel group falling together |
| The CLK low phase lasts at least the characterised least width | a short precharge leaves X and `n1` partly charged |

The Liberty and Verilog views carry these rules as a setup against CLK rising, a hold against CLK falling and least CLK pulse widths, as described in section 2.1.

### 2.1 Timing views

`droopguard.characterise` runs one ngspice session per cell and corner on the netlist that `signoff extract` writes, with R and C. The corners are those of the sign-off configuration, tt (`mos_tt`, 1.20 V, 25 C) and ss (`mos_ss`, 1.08 V, 125 C), and the thresholds are read from the header of the kit's standard-cell Liberty of the same corner (delay at 50 %, slew from 20 % to 80 %). Every input edge has the shape of the output of the kit's `sg13g2_buf_4`, taken once by `benches/waveform_buf4.sp` into `signoff/waveform.toml`, which sign-off reads as its `[models] waveform`.

Delay, slew and energy tables are 5 by 5, over the kit's own input slews (18.6 to 640.8 ps) and loads (1 to 108 fF). Each arc is taken in its slowest side state, which is chosen by simulation where a cell has more than one. Constraint tables are 3 by 3 (data slew by CLK slew, 18.6, 174 and 640.8 ps), and each entry is found by bisection in 8 steps. The constraints are defined in the following table.

| Check | Liberty form | Definition |
|-------|--------------|------------|
| setup | `setup_rising`, `fall_constraint` | least time from the fall of the input's group to CLK rising with Y staying below 0.1 VDD, at 1 fF, every input of the falling input's parallel group falling together and every other input high |
| hold | `hold_falling`, `fall_constraint` | least time from CLK falling to the input's fall at 108 fF, in a CLK high phase of the least high width, with Y still reaching 0.9 VDD |
| CLK high | `min_pulse_width`, `rise_constraint` | least high phase in which Y reaches 0.95 VDD at 108 fF |
| CLK low | `min_pulse_width`, `fall_constraint` | least low phase after a true evaluate, the inputs kept high, at whose end X and every precharged node are at 0.95 VDD or more |

Y's own fall is not part of the least low width. It is timed by the CLK fall arc and by the setup of the stage that Y drives, as a path from CLK falling.

Pin capacitance is the charge over the swing at 96.6 ps with Y still, leakage is the power drawn from the supply and the input sources in three states at an operating point, and internal energy is the supply energy less leakage and the load's CV2. `droopguard.liberty` writes `lib/droopguard_CORNER.lib`, and `droopguard.verilog` writes `verilog/CELL.v` from the tt Liberty. Each model holds Y once evaluated until CLK falls, and drives Y unknown when a true input falls while CLK is high. Its specify delays are the table entries at 96.6 ps and 23.4 fF, and its setup, hold and pulse widths are the largest entries of their tables. A negative setup or hold is written as 0 in `$setup` and `$hold`, with the Liberty value beside it in a comment.

The main figures of `dg_and3_1` are given in the following table, from the Liberty files committed in `lib/`, which `make` writes with `droopguard.characterise` (723 ngspice runs per corner). Delays are at 96.6 ps input slew and 23.4 fF, constraints and widths at 174 ps edges, and the energy is that of one whole cycle at the same point. The kit's `sg13g2_and3_1` is given beside for its A to X rise at the same point, from its own typical and slow Liberty files.

| Figure                         | tt      | ss      | `sg13g2_and3_1` tt / ss |
|--------------------------------|---------|---------|-------------------------|
| CLK to Y rise (ps)             | 230.8   | 356.3   |                         |
| C to Y rise (ps)               | 228.7   | 350.6   | 197.8 / 295.6 (A to X)  |
| CLK to Y fall (ps)             | 260.0   | 397.7   |                         |
| setup of A (ps)                | -195.4  | -256.8  |                         |
| hold of A (ps)                 | -474.1  | -737.5  |                         |
| least CLK high width (ps)      | 898.4   | 1377.0  |                         |
| least CLK low width (ps)       | 293.0   | 361.3   |                         |
| energy per evaluate (fJ)       | 60.6    | 48.9    |                         |
| leakage, mean of 3 states (pW) | 140.6   | 553.0   |                         |

The CLK high width is long because the 1.2 um inverter PMOS must lift 108 fF to 0.95 VDD. A negative hold allows a true input to fall before CLK falls, provided that the high phase lasts at least its least width.

Sign-off re-simulates delays, slews, capacitances, leakage and energies, and it notes that it does not simulate the setup, hold and pulse widths of these cells. One point of each of those, and the energy of a whole cycle, is simulated again with straight ramps by `tests/test_second_simulation.py`.

## 3. Use

The two commands below set up and build the library on a fresh machine, and run the tests.

| Command      | Effect                                                                    |
|--------------|---------------------------------------------------------------------------|
| `make`       | installs the Python package with pip, then builds every cell from `cells/` into `build/` (CDL, devices, GDS, LEF, extraction) and characterises the cells with timing views (Liberty, Verilog) |
| `make check` | builds, then runs the pytest suite                                         |

Further targets are given in the following table.

| Command        | Effect                                                            |
|----------------|-------------------------------------------------------------------|
| `make layout`  | builds every cell up to its LEF, without extraction or characterisation |
| `make views`   | copies the built CDL, LEF, Liberty and Verilog into `cdl/`, `lef/`, `lib/` and `verilog/` |
| `make extract` | writes `build/extracted/CELL.spice` with `signoff extract`        |
| `make waveform` | measures the input edge of `sg13g2_buf_4` again into `signoff/waveform.toml` |
| `make signoff` | runs `signoff run signoff/droopguard.toml`                         |
| `make clean`   | removes `build/`                                                   |

Characterisation takes about 3.5 minutes per cell and corner on one core (723 ngspice runs), and `make -j4` runs the two corners side by side, as CI does.

Editing one cell's entry in `cells/cells.toml` remakes that cell alone, because the Makefile splits the table into one record file per cell and rewrites only the records that changed.

## 4. Flow

Each cell is built in the steps of the following table. Only sources and the views in `cdl/`, `lef/`, `lib/` and `verilog/` are committed.

| Step | Module                | Writes                         |
|------|-----------------------|--------------------------------|
| 1    | `droopguard.table`    | checked cell records (`build/records/`) |
| 2    | `droopguard.netlist`  | `build/cdl/CELL.cdl`, from the cell table and never from layout |
| 3    | `droopguard.magic`    | `build/devices/*.gds`, one per distinct device size, from the kit's Magic generators |
| 4    | `droopguard.slice`    | `build/gds/CELL.gds`, placed and wired by the layout source `layout/CELL.py` |
| 5    | `droopguard.lef`      | `build/lef/CELL.lef`, CLASS BLOCK |
| 6    | `signoff extract`     | `build/extracted/CELL.spice`, with R and C |
| 7    | `droopguard.characterise` | `build/characterise/CORNER/CELL.json`, one ngspice session per cell and corner |
| 8    | `droopguard.liberty`  | `build/lib/droopguard_CORNER.lib` |
| 9    | `droopguard.verilog`  | `build/verilog/CELL.v`, from the tt Liberty |

The layout sources are written in the placer's vocabulary. `droopguard.slice` places a device by an anchor of its Activ box and a column of series devices whose diffusion strips take their nets from the cell record. `droopguard.domino` draws the parts shared by the logic slices (rings, input gates, the output inverter, the PMOS row and the wiring of X, `n1` and Y), and `droopguard.stack` is the placer's array mode. Layers and rule values of the kit are in `droopguard.kit`. The stack is remade when one of its slices is, from the prerequisites in `build/records/parts.mk`.

## 5. Sign-off

The project's sign-off is the `signoff` command installed on the machine. It is run whole as `signoff run signoff/droopguard.toml`, and it judges DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, LEF, originality, logic, the Liberty files and their arcs, the specification rows and the committed views. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and the library is not signed off. The pending list also names every cell, bench, study and planted fault of the plan that is not built yet.

## 6. Tools

The tools in the following table must be on the machine. `make` installs the Python imports (numpy, scipy, klayout, pytest).

| Tool            | Use                                             |
|-----------------|-------------------------------------------------|
| Python 3.11     | the droopguard package                          |
| GNU Make        | the flow                                        |
| Magic 8.3       | the kit's device generators                     |
| KLayout 0.30    | the `klayout` Python module, used by the placer and LEF writer |
| ngspice 45      | simulation in sign-off and in the benches       |
| netgen          | LVS, called by sign-off                         |
| `signoff`       | sign-off                                        |
| Icarus Verilog, Verilator, Yosys, OpenSTA | tests of the Verilog and Liberty views |
| IHP SG13G2 kit  | in `$PDK_ROOT/ihp-sg13g2`                        |

## 7. Repository

| Path            | Contents                                                |
|-----------------|---------------------------------------------------------|
| `droopguard/`   | the Python package                                      |
| `cells/`        | cell table and template                                 |
| `layout/`       | one layout source per slice and the stack               |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, generated and compared with the built ones by sign-off |
| `signoff/`      | sign-off configuration and pending list                 |
| `benches/`      | ngspice benches that sign-off runs on the extracted cells, and the input edge bench |
| `doc/`          | design review table                                     |
| `reports/`      | short reports of runs                                   |
| `tests/`        | pytest, with `cases/` and `faults/`                     |
| `.ci/run`       | continuous integration                                  |
