# droopguard

droopguard lays out upset-tolerant footed domino gates for IHP SG13G2 at 1.2 V and signs them off. Each gate is a bit slice of a pitch-matched datapath. Slices are drawn from `sg13_lv_nmos` and `sg13_lv_pmos` devices, carry their own closed ptap and ntap rings, and tile by abutment, every second bit mirrored about the horizontal axis.

The cells, their layout, CDL and LEF views, the Liberty and Verilog views of `dg_and3_1`, `dg_oa21_1` and `dg_oa211_1` at tt and ss, the precharge, evaluate, cascade, hold, droop, keeper and upset benches of those three cells, the spacing study of their sensitive diffusions, the setup bench of the OA21, the benches that stand in for the logic of the stack and the end slice, the stack's power straps and a test block that places the stack with ORFS are built. The other benches, the other cells, the sizing loop and the studies of the plan are not built yet; each stands as a row in `signoff/pending`.

## 1. Design

A slice has VSS on its bottom edge and VDD on its top edge, NMOS below the N-well edge and PMOS above it. Data crosses the slice on horizontal Metal2 tracks, inputs entering on the left edge and the output leaving on the right edge. The clock runs vertically through a column on a Metal3 spine. Metal4 and above are left to the block that uses the datapath, apart from the supply straps of a stack (section 1.3).

Every logic slice is a footed domino gate: a precharge PMOS from VDD to the dynamic node `x`, the pull-down network over a foot NMOS, a keeper PMOS from VDD to `x` gated by `Y`, and a static inverter from `x` to `Y`. Internal nodes are `n1`, `n2` and `n3`, counted from `x` downwards, and are labelled in the layout so that extracted netlists keep their names.

The cells built so far are listed in the following table.

| Cell         | Function           | Size (um)     | Notes                                   |
|--------------|--------------------|---------------|-----------------------------------------|
| `dg_and3_1`  | Y = CLK A B C      | 6.24 x 6.72   | keeper, precharge PMOS on `n1`          |
| `dg_oa21_1`  | Y = CLK (A+B) C    | 6.24 x 6.72   | keeper, precharge PMOS on `n1`          |
| `dg_oa211_1` | Y = CLK A (B+C) D  | 6.24 x 6.72   | keeper, precharge PMOS on `n1`          |
| `dg_end`     | none               | 6.24 x 1.44   | closes the ring, rail and spine of a column at a VSS edge |
| `dg_stack8`  | three cascaded columns of eight bits | 18.72 x 56.64 | `dg_and3_1`, `dg_oa21_1` and `dg_oa211_1`, with end slices |

The bit pitch is 14 Metal2 tracks of 0.48 um (6.72 um). The width of a slice is set by the placer (section 1.1), and an end slice takes the width of the columns it closes. Every other geometry number of the slices, with its reason, is in `cells/template.toml`; every circuit and device size is in `cells/cells.toml`.

Data pins sit on fixed Metal2 tracks, counted from the VSS edge, as given in the following table. An output abuts the input of the next column on the same track.

| Pin | Track | Centre (um) | Edge  |
|-----|-------|-------------|-------|
| A   | 5     | 2.64        | left  |
| B   | 4     | 2.16        | left  |
| C   | 3     | 1.68        | left  |
| D   | 0     | 0.24        | left  |
| Y   | 5     | 2.64        | right |

### 1.1 Layout

The placer (`droopguard.domino`) draws every logic slice from its cell record, and the layout sources of the three cells only call it. No position in it depends on a device size. Devices are placed by the boxes of the kit's own generated devices, and what numbers remain are track indices and clearances named after the rule they meet (Act.b, Gat.d, pSD.d1, pSD.j, M1.b, M1.d, Mn.b, V1.c, V1.c1).

The pull-down devices lie on their side in columns of shared diffusion, gates horizontal. The first column holds the inputs on the highest tracks, top to bottom in the order of their tracks, each with its gate pad at the left on its input's track. Of the paths through those devices the placer takes the one that leaves X the fewest diffusion strips, so the OA21's parallel pair shares X between A and B. The foot joins the bottom of that column where its width is the pull-down's. Devices left over form further columns, each hung from the strip of a net that a placed column already carries and joined to it on Metal1, with its gate pads on the right. These are an input on a low track (the OA211's D, on track 0, which rises on Metal2 beside its pad), a second branch of a network with no single diffusion path, and the foot where its width differs. A foot in a later column reaches the spine on a Metal2 wire under the columns, and a clock column stands left of an input column, so that no input riser crosses that wire. Every column is placed as far left as the kit's spacing rules allow against what is drawn already, shape by shape.

The PMOS row is placed from the left at one Activ bottom: the `n1` precharge device with its drain over the `n1` riser, the precharge device of X, the output inverter's PMOS and the keeper. A PMOS wider than 1.0 um is folded into equal fingers (template, `fingers`), which the cell table reads so that the CDL has the same finger count. X reaches the PMOS row on one Metal2 riser, right of the precharge device's clock pad, and runs along the gate-pad row under the inverter's gates to a drop from the keeper's drain. The inverter NMOS stands under the Y riser, or right of it where the pull-down network reaches further, and then meets Y on the output track.

The slice's width is the least whole number of Metal2 tracks that keeps every drawn shape clear of the rings by the kit's rules, and its Metal2 0.21 um clear of the next column's input pins. The build prints it. At the table's sizes every central cell is 13 tracks wide, against the 16 tracks of the first layout, as given in the following table together with the wiring of X. The figures before are from the sign-off run of 66b0f9d and the figures after from the sign-off run of this change, both read with `python3 -m droopguard.wiring NETLIST CELL x` from the netlist that sign-off extracted.

| Cell         | Tracks before | Tracks after | X wiring before (fF) | X wiring after (fF) | All wiring before (fF) | All wiring after (fF) |
|--------------|---------------|--------------|----------------------|---------------------|------------------------|-----------------------|
| `dg_and3_1`  | 16            | 13           | 2.634                | 2.438               | 8.718                  | 8.196                 |
| `dg_oa21_1`  | 16            | 13           | 2.374                | 2.314               | 8.500                  | 8.121                 |
| `dg_oa211_1` | 16            | 13           | 2.717                | 2.934               | 10.344                 | 10.554                |

The X wiring is the sum of the extracted wiring capacitors with one terminal on `x`. Sign-off's `wiring_fF` is the last two columns, the wiring of the whole cell, so the 8.5 to 10.3 fF once read as the wiring of X were the cell's. The compact slice removes one of X's two risers across the rings and the bar between the precharge and keeper drains, and saves 7 % of the AND3's X wiring and 3 % of the OA21's. The OA211's X gains 8 %, because its second column pushes the inverter NMOS right and lengthens the X bar above the network. Most of what remains is the riser across both rings, the bar above the network and the gate-pad row under the inverter PMOS; in the AND3 1.04 fF of X's 2.44 fF is to VDD and 0.66 fF to VSS. The sum of every wiring capacitor that `droopguard.wiring` prints for a cell equals sign-off's `wiring_fF` of the same run to the last digit given (8.196, 8.121 and 10.554 fF).

The sizing ranges are written once, in the cell table's schema (`droopguard.table.RANGES`), as given in the following table. A size outside its range is an error of the table.

| Device                      | W (um)       | L (um)       |
|-----------------------------|--------------|--------------|
| pull-down NMOS, each        | 0.50 to 3.00 | 0.13         |
| foot NMOS                   | 0.50 to 3.00 | 0.13         |
| precharge PMOS of X         | 0.30 to 1.00 | 0.13         |
| internal precharge PMOS     | 0.15 to 1.00 | 0.13         |
| keeper PMOS                 | 0.15 to 0.60 | 0.13 to 0.30 |
| inverter PMOS               | 0.60 to 4.00 | 0.13         |
| inverter NMOS               | 0.30 to 1.20 | 0.13         |

An internal precharge device may be dropped by the sizing loop, except where the record keeps it (`kept_precharge`, the OA211's `n1`). `make points` draws 8 points of each central cell as a Latin hypercube over these ranges with a fixed seed, and the two corners of the box, builds each in its own folder under `build/points/` and judges it with `signoff run --only drc,lvs` on a configuration written there. Its report is `reports/points.rst`. In the `make points` run of this change all 30 points pass DRC and LVS, at 10 to 17 tracks for the AND3, 10 to 19 for the OA21 and 12 to 25 for the OA211, and `tests/cases/points/misses.toml` lists no miss. A further 72 points, drawn with seeds 11, 12 and 13 by the same functions, were built and judged once outside the test suite, and all passed as well.

### 1.2 Stack

`dg_stack8` places the three central cells as columns of eight bits, every odd bit mirrored, with an end slice at the top and the bottom of each column. The Y of a column abuts the A of the next, so each bit is three cascaded domino stages on one clock phase, Y2 = CLK (A0 B0 C0 + B1) C1 (B2 + C2) D2 in the names of the following table. Its CDL is assembled from the columns' CDL, one instance per slice, and leaves out the end slices, which have no devices.

The stack's pins are named after the column (0 to 2 from the left) and the bit (0 to 7), as given in the following table.

| Pin        | Column       | Use                                                     |
|------------|--------------|---------------------------------------------------------|
| `A0_b`, `B0_b`, `C0_b` | 0 (`dg_and3_1`)  | inputs                                  |
| `B1_b`, `C1_b`         | 1 (`dg_oa21_1`)  | inputs, on the column's left edge inside the block |
| `B2_b`, `C2_b`, `D2_b` | 2 (`dg_oa211_1`) | inputs, on the column's left edge inside the block |
| `Y2_b`                 | 2            | output                                      |
| `CLK0` to `CLK2`       | each column  | the column's Metal3 spine                   |
| `VDD`, `VSS`           | each column  | Metal4 straps down the whole column, one per net |

The nets between columns are labelled `y0_b` and `y1_b`. In the netlist that `signoff extract` writes, a slice's inner nets keep their names behind the instance name, for example `x0_3_x` for X of column 0 in bit 3.

### 1.3 Power straps

Every column of a stack carries one VDD and one VSS strap from the bottom edge to the top edge. Each strap is a Metal3 line under a wider Metal4 line, joined by a pair of Via3 cuts at every bit edge and halfway up every bit. At every rail of its own net a strap drops two Via1 and Via2 cuts onto the Metal1 rail through a Metal2 landing, and it crosses the other net's rails without a via. The straps are placed in slice coordinates by the template, the VDD strap from the column's left edge and the VSS strap from its right edge, so a new column of any width gets them with no new numbers. Their geometry is given in the following table.

| Item               | Value    | Reason                                                        |
|--------------------|----------|---------------------------------------------------------------|
| VDD strap centre   | 2.445 um from the left edge | right of the spine; no slice has Metal2 near its VDD edge |
| VSS strap centre   | 0.84 um from the right edge | the Metal4 ends 0.24 um inside the column, right of the OA211's D on track 0 beside its VSS edge |
| Metal3 width       | 0.70 um  | two cuts side by side with their 0.05 um end caps             |
| Metal4 width       | 1.20 um  | the pin, vertical as the kit's SRAM macros' supply pins       |
| Metal2 landing     | 0.70 x 0.24 um | two Via1 and Via2 cuts on the rail, 0.168 um2 (Mn.d)    |

The placer fails the build when a strap's Metal2 landing comes within 0.21 um of a slice's Metal2 (Mn.b), when its Metal3 comes within 0.24 um of a slice's Metal3 (Mn.e, as the spine), or when a Via1 cut has no rail under it with 0.05 um to spare. A slice that puts metal where a strap must land therefore breaks the stack's build, not its DRC.

The stack's LEF gives VDD and VSS pins on the Metal4 straps alone, and obstructions on Metal1, Via1, Metal2, Via2, Metal3 and Via3 as drawn. A block's grid therefore reaches a supply pin with one via stack from above per crossing, and drops no via into a slice. The slices' own LEFs keep their Metal1 rails as pins and obstruct their own cuts.

`python3 -m droopguard.rails NETLIST ...` reads a netlist that `signoff extract` wrote and gives, for VDD and VSS, the resistance from every node of the net to its port node, from the whole resistor network that Magic extracted. It prints the farthest node and the farthest drain or source, and fails when a node lies more than 1 kohm from its port or has no resistor path to it, which is what a rail joined only through the substrate or a well gives. On the extractions of this change it gives the figures of the following table (ohm).

| Netlist      | VDD, farthest node | VDD, farthest drain or source | VSS, farthest node | VSS, farthest drain or source |
|--------------|--------------------|-------------------------------|--------------------|-------------------------------|
| `dg_and3_1`  | 17.8               | 17.8                          | 44.8               | 17.5                          |
| `dg_oa21_1`  | 17.8               | 17.8                          | 44.8               | 17.5                          |
| `dg_oa211_1` | 17.8               | 17.8                          | 44.8               | 17.5                          |
| `dg_stack8`  | 23.3               | 23.3                          | 113.7              | 22.9                          |

The farthest VSS node of the stack is an inner node of Magic's resistance network, not a device terminal, and the farthest drain or source is the figure that a gate sees. The straps add 5.5 ohm to the farthest VDD drain or source of a lone slice and 5.4 ohm to the farthest VSS one. In a hand calculation with the kit's typical values (9 ohm per cut, 0.088 ohm per square on Metal3 and Metal4), the two Via1 and two Via2 cuts of a rail give 9 ohm for each strap and 3 ohm for the three columns in parallel, and a strap of 0.70 um Metal3 beside 1.20 um Metal4 adds 0.046 ohm per um, at most 2.6 ohm over the stack's 56.64 um. The extracted 5.4 and 5.5 ohm lie inside that estimate of 3 to 5.6 ohm.

### 1.4 Pin grid

The stack's data pins are the Metal2 tracks of the slices, 0.48 um apart, at the column edges, and the columns are 6.24 um wide. The kit's technology LEF gives Metal2 a pitch of 0.48 um, but the ORFS platform of the kit draws its Metal2 tracks 0.42 um apart. OpenROAD's macro placer counts a pin of a vertical layer as aligned when the centre of the bounding box of its LEF shapes lies on a track, and in the test block (section 1.5) it aligned none of the 72 data pins (`MPL-0002`). The router still reached every pin, from above. What the template would need for the pins to align is given in the following table, for the 13-track columns of this change. Only the first row was run; the others are worked out from the placer's rule.

| Option                                   | Template change                                            | Stack area          | Pins aligned |
|------------------------------------------|------------------------------------------------------------|---------------------|--------------|
| today                                    | none                                                       | 1060 um2            | 0 of 72, in the test block |
| columns on both grids                    | 6.72 um columns (14 Metal2 tracks, 16 of 0.42 um), and every LEF pin a 0.42 um box at its edge | 1142 um2, +7.7 % | all |
| columns on the ORFS grid alone           | 6.30 um columns (15 of 0.42 um), the same pin boxes; a column is then no whole number of 0.48 um tracks, against the template's width rule | 1071 um2, +1.0 %  | all |
| edge pins on Metal3                      | a Via2 and a Metal3 stub at every pin, inside 0.49 um of the edge, left of the spine; the ORFS Metal3 grid is 0.48 um, as the data tracks, so one offset of the stack aligns every data pin | 1060 um2 | the 72 data pins; the three spines' centres lie half a track off them |

The pins stay as they are. The router reached every pin with no violation, the tracks follow the kit's own technology LEF, and each other option costs area or puts a via and a stub at every pin of every slice, in the layer on which the block routes across the stack. The edge pins on Metal3 are the change to make if a block's router fails to reach a pin.

### 1.5 Test block

`make block` places the stack in a small block with ORFS and the kit's platform, as a block designer would use it, and is not part of `make` or CI. The block, `dg_block` in `block/`, registers every data input of the stack and every output in a `sg13g2_dfrbpq_1` (72 flops on one 10 ns clock, which also drives the three spines), on a 160 x 160 um die with the stack fixed at (68.385, 51.36) um. Its grid is the platform's with TopMetal1 at half the platform's pitch (37.8 um), so that a VDD and a VSS stripe both cross the 18.72 um stack, and a grid over the stack adds Metal5 stripes 2.2 um wide that cross its Metal4 straps and join TopMetal1, one via stack at each crossing. After the flow the target runs OpenROAD's `check_power_grid` on VDD and VSS, which the platform's grid script leaves out, and the kit's KLayout DRC deck on the final GDS. The block has no fill, so the deck's density rules are not run. The results of the `make block` run of this change are given in the following table.

| Item                                   | Result                                                   |
|----------------------------------------|----------------------------------------------------------|
| power grid, `check_power_grid`         | all shapes of VDD and of VSS connected (`PSM-0040`); worst static drop 0.96 mV on VDD and 2.81 mV on VSS, with no power counted for the stack, which has no Liberty view |
| pins of the stack                      | every pin has an access point (`macroNoAp = 0`); none of the 72 data pins is on the platform's track grid (`MPL-0002`, section 1.4) |
| routing                                | no violation after the last detailed-routing pass; the router's DRC report is empty |
| kit DRC deck, main and extra rules     | no violation; density rules not run                       |
| timing                                 | worst slack +7.36 ns among the flops; paths through the stack are not timed |
| wall time                              | 4 min 4 s, of which 63 s DRC, with four threads          |

## 2. Input timing

Every logic slice assumes the inputs of a domino stage, in the rules of the following table. They hold for static inputs and for the outputs of an earlier domino stage alike.

| Rule | Reason |
|------|--------|
| While CLK is high, an input is low or rising, never falling | a falling input during evaluate is a non-monotonic input, which a domino gate cannot undo |
| A true input stays high until CLK falls | after a true evaluate only the pull-down holds X low; an input that falls early lets leakage lift X until Y falls |
| An input falls only while CLK is low, and settles before the setup time | setup is characterised with a whole parallel group falling together |
| The CLK low phase lasts at least the characterised least width | a short precharge leaves X and `n1` partly charged |

The Liberty and Verilog views carry these rules as a setup against CLK rising, a hold against CLK falling and least CLK pulse widths, as described in section 2.1. A negative hold lets an input fall before CLK falls, but no earlier than Y of a true row still evaluates and X of a false row stays at 0.9 VDD or above, at any data and CLK slew as timing analysis reads the tables between and beyond their index points.

### 2.1 Timing views

`droopguard.characterise` runs one ngspice session per cell and corner on the netlist that `signoff extract` writes, with R and C. The corners are those of the sign-off configuration, tt (`mos_tt`, 1.20 V, 25 C) and ss (`mos_ss`, 1.08 V, 125 C). No view covers a temperature below 25 C. The thresholds are read from the header of the kit's standard-cell Liberty of the same corner (delay at 50 %, slew from 20 % to 80 %). Every input edge has the shape of the output of the kit's `sg13g2_buf_4`, taken once by `benches/waveform_buf4.sp` into `signoff/waveform.toml`, which sign-off reads as its `[models] waveform`.

Delay, slew and energy tables are 5 by 5, over the kit's own input slews (18.6 to 640.8 ps) and loads (1 to 108 fF). Each arc is taken in its slowest side state, which is chosen by simulation at the middle of the grid where a cell has more than one (one branch of a parallel group on, for example A = 1, B = 0, C = 1 for CLK to Y of the OA21). Setup tables are 3 by 3 (data slew by CLK slew, 18.6, 174 and 640.8 ps) and hold tables 6 by 6 (6, 18.6, 40, 80, 174 and 640.8 ps on both axes, see below). Each entry is found by bisection in 8 steps. The constraints are defined in the following table.

| Check | Liberty form | Definition |
|-------|--------------|------------|
| setup | `setup_rising`, `fall_constraint` | least time from the fall of the input's group to CLK rising with Y staying below 0.1 VDD and X at or above 0.9 VDD, at 1 fF, in the state of the largest setup (see below) |
| hold | `hold_falling`, `fall_constraint` | least time from CLK falling to the input's fall, in a CLK high phase of the least high width, at which Y of a true row still reaches 0.9 VDD at 108 fF and X of a false row stays at or above 0.9 VDD until CLK falls through 50 %, at 1 fF, at every slew that timing analysis reads from the table (see below) |
| CLK high | `min_pulse_width`, `rise_constraint` | least high phase in which Y reaches 0.95 VDD at 108 fF |
| CLK low | `min_pulse_width`, `fall_constraint` | least low phase after a true evaluate, the inputs kept high, at whose end X and every precharged node are at 0.95 VDD or more, the greatest over the five loads of the index |

The setup of an input is taken in the fastest-discharging state, which is the state that needs the largest setup. The candidates are the input's whole parallel group falling with every other input high, and the input falling alone in each state in which it alone decides Y. Where there is more than one, each is bisected at 174 ps edges and the largest is kept. At every input of the three cells and at both corners the state kept was the whole group falling with every other input high, as the plan expects (for the OA21, C falls with A = B = 1, and A and B fall together with C = 1).

Y's own fall is not part of the least low width. It is timed by the CLK fall arc and by the setup of the stage that Y drives, as a path from CLK falling. The end of the low phase is where CLK itself, rising again, passes 20 % of its swing. With slow edges the tail of the falling edge still pulls CLK down as the rising edge starts, so this point comes before the rising edge's own 20 % point, and a low phase in which CLK never falls below 20 % does not pass. The width is taken at every load of the index, because a light load lets Y fall inside the low phase and Y's fall couples X down through the inverter's gate-drain capacitance. At 174 ps edges the width of the AND3 at tt is set by 1 fF, and at 640.8 ps by 23.4 fF.

X is judged in the setup as well as Y. A group that falls late can leave Y below 0.1 VDD while X drops well below the inverter's threshold, and the keeper restores X only after the next stage has seen Y start to rise.

The hold judges X of a false row as well as Y of a true one, because an input that falls while CLK is high couples X down through its gate-drain capacitance and only the keeper restores it. In the false row every high input falls together, since each may fall at its own hold. Of the false rows in which the input is high, the one kept is the row whose falls take X lowest in the middle of the high phase at 174 ps edges (A = B = 1 and C = 0 for A and B of the OA21). X is lowest for a fall that overlaps the start of CLK's own falling edge, in a dip only a few tens of picoseconds wide at 18.6 ps edges, so a fall in mid-phase can pass where a later one fails. The falls are therefore judged at 12 points spread over that overlap, from the last fall that can reach X before CLK falls through 50 % back over one data edge and CLK's lead. The false row's bound is bisected in 4 steps inside the step after the latest failing fall. The search asks 0.91 VDD of X, 0.01 VDD above the definition, which covers the interpolation between index points and the time steps of the benches that check the hold.

Timing analysis interpolates a hold table linearly between its index points and carries its end segments on beyond them; OpenSTA does not clamp. The false row's bound is not linear in either slew. It rises with the data slew from 6 ps to about 40 ps, falls beyond, and stops binding past a data slew that differs from cell to cell and from corner to corner, and a bound that binds at one CLK slew may not bind at the next. Between index points of which one binds and one does not, a straight line from the true row's hold would pass hundreds of picoseconds inside the high phase where X still needs the input held. Each entry is therefore the latest of three times: the true row's hold, the false row's bound at its own point, and the bounds at the index points next to it along either axis or both. An interpolated hold then lies at or after the bounds at the four corners of its square of the index. The first point, 6 ps, lies below the fastest output edge in the kit's own Liberty tables (7.2 ps, `sg13g2_inv_8` falling into 1 fF at tt), so the output edges that those tables give lie inside the index. Where a bound binds nearby, one run confirms that the true row still evaluates at it. Elsewhere the true row's hold is bisected, and a fall before the scan's overlap is tried once at that hold and bisected up to the overlap where X drops there.

The false row, at its own point or one next to it, sets the hold at the data slews and in the ranges of the following table (ps, from the `make` of this change). At larger data slews, and at every slew for the inputs not named, the hold is that of the true row, at least 0.32 ns before CLK's reference, so the largest holds at 174 ps edges in the figure tables below are those of the true row.

| Cell         | Inputs     | Corner | Data slews       | Hold           |
|--------------|------------|--------|------------------|----------------|
| `dg_oa21_1`  | A, B       | tt     | 6 to 174 ps      | -21.7 to +7.7  |
| `dg_oa21_1`  | A, B       | ss     | 6 to 174 ps      | -12.3 to +9.7  |
| `dg_and3_1`  | A, B       | tt     | 6 to 40 ps       | -16.5 to -0.3  |
| `dg_and3_1`  | A, B       | ss     | 6 to 80 ps       | -18.6 to -0.4  |
| `dg_and3_1`  | C          | ss     | 6 to 40 ps       | -10.0 to -0.8  |
| `dg_oa211_1` | A, B, C, D | tt     | 6 to 40 ps       | -9.5 to -0.5   |
| `dg_oa211_1` | A, B, C, D | ss     | 6 to 80 ps       | -21.6 to -0.5  |

A and B of the OA21, whose drains both sit on X, must stay high until CLK has fallen at data edges up to 80 ps and CLK edges up to 174 ps, by up to 7.7 ps at tt and 9.7 ps at ss. At 174 ps data edges they may fall up to 21.7 ps before CLK's reference.

Pin capacitance is the charge over the swing at 96.6 ps with Y still, leakage is the power drawn from the supply and the input sources in three states at an operating point, and internal energy is the supply energy less leakage and the load's CV2. A leakage that is not a power drawn by the cell (zero, negative or not a number) stops the characteriser, and the Liberty writer refuses it in a record.

`droopguard.liberty` writes `lib/droopguard_CORNER.lib`. The evaluate is a `rising_edge` arc from CLK to Y and the precharge a `falling_edge` arc, and CLK carries `clock : true`. Timing analysis then ends the clock network at CLK, checks the CLK pulse widths there, and times Y and the inputs of the next stage as data, launched by CLK rising. The input to Y arcs stay `combinational_rise` with a positive sense. Y has a `max_capacitance` of the largest load characterised (108 fF) and every data input a `max_transition` of the largest slew (640.8 ps). CLK has no `max_transition`, and the views hold only for CLK edges up to 640.8 ps, the largest slew of the index. Past it timing analysis extrapolates the setup tables, which then do not hold. The library defaults (`default_max_transition`, `default_max_capacitance` and the other `default_*` attributes apart from wire loads) are read from the kit's Liberty of the same corner.

`tests/test_sta_pipeline.py` runs OpenSTA on the netlist in `tests/cases/sta_pipeline`. Kit `sg13g2_dfrbpq_1` flops clocked through `sg13g2_inv_1` launch on the falling clock into the AND3, whose Y drives the OA21, whose Y drives the OA211, all on one CLK, and kit `sg13g2_dlhq_1` latches capture the three Ys while the clock is high. The clock has a 2 ns period at ss. The results are given in the following table.

| Case                            | OpenSTA reports |
|---------------------------------|-----------------|
| 1.0 ns high phase               | CLK high width violated on all three stages: AND3 1.38 ns required (slack -0.38 ns), OA21 1.32 ns, OA211 1.41 ns |
| 1.6 ns high phase               | no pulse-width, capacitance or slew violation |
| 109 fF added on the AND3's Y    | Y's capacitance past its 108 fF limit, and the 1.13 ns slew at the OA21's A past its 640.8 ps `max_transition` |
| 100 fF added on the AND3's Y    | nothing on Y; the 1.04 ns slew at the OA21's A past its `max_transition` |

The domino CLK pins are clock pins and every Y is data. Note that a Y loaded close to 108 fF rises more slowly than the next stage's inputs accept, so a designer meets the slew limit first.

`droopguard.verilog` writes `verilog/CELL.v` from the tt Liberty. Its specify delays are the table entries at 96.6 ps and 23.4 fF, and each limit is the largest entry of its table. The setup and hold of a data input are one `$nochange(posedge CLK, negedge P, setup, hold)` check, whose window runs from CLK rising less the setup to CLK falling plus the hold, signed as Liberty gives them. A `$setuphold` would bind both limits to one CLK edge, and `$setup` and `$hold` take no negative limit. Icarus Verilog and Verilator do not run timing checks, so the model's body follows the same window. Y is 0 while CLK is low and follows the function as CLK rises and as inputs rise. A true input that falls inside its setup after CLK rises takes the evaluate back. One that falls later holds Y high where its hold is negative, and Y becomes unknown if CLK is still high once the hold has passed. Where the hold is positive (A and B of the OA21, 7.7 ps at tt), a fall after the setup while CLK is high makes Y unknown at once. A fall after CLK falls but still inside a positive hold is flagged by `$nochange` alone; the body keeps Y low, and `tests/test_verilog.py` lists those cases as expected failures. A high input of a false row that falls after its setup is timed by the same hold. An unknown evaluate stays unknown after CLK falls for the CLK to Y fall delay, so that the X of a fall just before CLK falls reaches Y through its path delay before the precharge clears it.

The main figures of the three cells are given in the following two tables, from the Liberty files committed in `lib/`, which `make` writes with `droopguard.characterise` (1,871 to 2,164, 1,922 to 1,959 and 2,284 to 2,451 ngspice runs per corner for the AND3, OA21 and OA211, in the `make` of this change). Delays are at 96.6 ps input slew and 23.4 fF, constraints and widths at 174 ps edges, and the energy is that of one whole cycle at the same point. The slowest input is named with its delay, and setup and hold are the largest over the inputs. The kit's `sg13g2_and3_1` is given beside the AND3 for its A to X rise at the same point, from its own typical and slow Liberty files.

The figures at tt (1.20 V, 25 C) are the following.

| Figure                         | `dg_and3_1` | `dg_oa21_1`  | `dg_oa211_1` | `sg13g2_and3_1`   |
|--------------------------------|-------------|--------------|--------------|-------------------|
| CLK to Y rise (ps)             | 226.8       | 202.4        | 248.1        |                   |
| slowest input to Y rise (ps)   | 224.5 (C)   | 201.3 (C)    | 247.0 (D)    | 197.8 (A to X)    |
| CLK to Y fall (ps)             | 255.1       | 256.4        | 268.1        |                   |
| largest setup (ps)             | -107.6 (C)  | -81.3 (A, B)  | -116.4 (B, C) |                  |
| largest hold (ps)              | -488.9 (A)  | -483.2 (A, B) | -471.6 (A)   |                   |
| least CLK high width (ps)      | 898.4       | 859.4        | 908.2        |                   |
| least CLK low width (ps)       | 322.3       | 322.3        | 341.8        |                   |
| energy per evaluate (fJ)       | 59.5        | 59.3         | 63.0         |                   |
| leakage, mean of 3 states (pW) | 140.6       | 142.2        | 152.5        |                   |

The figures at ss (1.08 V, 125 C) are the following.

| Figure                         | `dg_and3_1` | `dg_oa21_1`  | `dg_oa211_1` | `sg13g2_and3_1`   |
|--------------------------------|-------------|--------------|--------------|-------------------|
| CLK to Y rise (ps)             | 349.6       | 307.4        | 384.5        |                   |
| slowest input to Y rise (ps)   | 343.7 (C)   | 302.2 (C)    | 380.3 (D)    | 295.6 (A to X)    |
| CLK to Y fall (ps)             | 389.8       | 392.6        | 409.3        |                   |
| largest setup (ps)             | -151.5 (C)  | -116.4 (A, B) | -160.3 (B, C) |                  |
| largest hold (ps)              | -765.5 (A)  | -752.5 (A)   | -752.8 (A)   |                   |
| least CLK high width (ps)      | 1377.0      | 1318.4       | 1406.2       |                   |
| least CLK low width (ps)       | 400.4       | 410.2        | 429.7        |                   |
| energy per evaluate (fJ)       | 48.0        | 48.0         | 51.0         |                   |
| leakage, mean of 3 states (pW) | 553.0       | 561.3        | 556.8        |                   |

The OA21 is the fastest of the three because its pull-down has two input devices in series above the foot, where the others have three.

Judging X in the setup moved the largest setups at 174 ps edges 61 to 88 ps earlier than a setup judged on Y alone (the AND3 at tt from -169.0 to -107.6 ps). With fast data edges and a slow CLK the setup of the OA21's A and B, falling together, becomes positive: 112.7 ps at tt and 273.1 ps at ss, at 18.6 ps data edges and 640.8 ps CLK edges. A slow CLK turns the foot on while the precharge device is still partly on, so X starts to fall before the inputs do. Two inputs falling fast in parallel also couple X down: in a run at tt with A and B falling 300 ps before CLK, X dipped to 0.92 VDD with 18.6 ps data edges and to 0.98 VDD with 174 ps edges.

The CLK high width is long because the 1.2 um inverter PMOS must lift 108 fF to 0.95 VDD. A negative hold is valid only where the high phase lasts at least its least width. Where the false row sets the hold (the table above), an input falls no more than 22 ps before CLK's reference.

Sign-off re-simulates delays, slews, capacitances, leakage and energies, and it notes that it does not simulate the setup, hold and pulse widths of these cells. One point of each of those, and the energy of a whole cycle, is simulated again with straight ramps by `tests/test_second_simulation.py`. For the hold that is one point of the AND3's true row and one of the OA21's false row (A and B falling at 18.6 ps with 174 ps CLK edges), where X must stay at 0.9 VDD 20 ps after the hold and fall below it 40 ps before. `tests/test_characterise.py` checks the hold search with made-up bounds: X binding, X staying up over the whole scan, X just at and just below the search's level, a narrow dip late in the phase where mid-phase passes, the bound taken where the true row evaluates there, the true row binding where it is later, a dip found only at the true row's hold, and a row whose X never reaches its level, which must fail. It checks the choice of the latest bound of a point and its neighbours in both orders and on broken tables, and a made-up hold table. `tests/test_droop_bench.py` reads the committed ss hold of the OA21's A with OpenSTA between the index points, below the first and past the last, and the project's own reading of the table agrees with it to 2 fs at all three.

### 2.2 Benches

Sign-off runs the project's benches on the extracted netlists at tt and ss and judges their rows. The benches built so far are listed in the following table.

| Bench          | Cell         | Written by                   | Rows and what they hold |
|----------------|--------------|------------------------------|-------------------------|
| `cycle_and3`, `cycle_oa21`, `cycle_oa211` | the central cells | `droopguard.cycle_bench`, a command that sign-off runs | precharge and evaluate, monotonicity, cascade and node range (rows `*_precharge_x`, `*_precharge_y`, `*_evaluate_true`, `*_evaluate_false`, `*_monotonic_y`, `*_cascade_x`, `*_node_high`, `*_node_low`) |
| `hold_and3`, `hold_oa21`, `hold_oa211` | the central cells | `droopguard.benches`, into `build/benches/hold_CELL.sp` | X and Y held through 10 us of evaluate at 125 C (`*_hold`, `*_hold_evaluated`) |
| `droop_and3`, `droop_oa21`, `droop_oa211` | the central cells | `droopguard.droop_bench`, a command that sign-off runs | charge-sharing droop on X in both timings of the plan, with the formula study beside it (`*_droop`), and droop on X with the high inputs falling at and after their Liberty hold, on and between the points of the hold index (`*_droop_hold`) |
| `keeper_and3`, `keeper_oa21`, `keeper_oa211` | the central cells | `droopguard.keeper_bench`, a command that sign-off runs | keeper against the weakest pull-down path, at the sign-off corner and four skewed ones (`*_keeper_ratio`, `*_keeper_settle`) |
| `upset_and3`, `upset_oa21`, `upset_oa211` | the central cells | `droopguard.upset`, a command that sign-off runs | critical charge of X, every internal node and Y in every state in which each is vulnerable, with the kit inverter struck beside them (`*_critical_charge`) |
| `setup_oa21`   | `dg_oa21_1`  | `droopguard.setup_bench`     | C falling at its Liberty setup with A = B = 1 keeps Y at most 0.1 VDD and X at least 0.9 VDD at every point of the 3 by 3 grid (`oa21_setup_parallel`, `oa21_setup_parallel_x`) |
| `stack_logic`  | `dg_stack8`  | `droopguard.benches`, into `build/benches/` | every slice of every column precharges and follows its column's truth table (`stack_precharge_x`, `stack_precharge_y`, `stack_evaluate_true`, `stack_evaluate_false`) |
| `end_slice`    | `dg_end`     | `droopguard.end_slice`       | the end slice's capacitance on the spine and the strength of the VSS rail that it completes (`end_spine_capacitance`, `end_rail_ratio`) |

The stack and the end slice have no Liberty view, so their benches stand in for sign-off's `logic` and `arcs`, with the reason written in the configuration.

The decks of the logic slices are written from the cell record, so a new cell needs none of its own. The input patterns come from the pull-down network, and the nets that a deck probes come from the slice's CDL: X is the drain of the precharge device, and every other net that is no port is an internal node. `make benches` writes every deck at every corner into `build/benches/`, and the cycle bench writes the same decks again into its sign-off folder with sign-off's models and netlist.

#### 2.2.1 Precharge and evaluate

Each cell has one precharge deck per CLK slew of the Liberty constraint index (18.6, 174 and 640.8 ps), with CLK and data edges of the `sg13g2_buf_4` shape. CLK rises for a true evaluate of the least high width with every input high, falls for a precharge of the least low width and rises for a second evaluate of the least high width. Every row of the truth table is one slice, at 1 fF and at 108 fF on Y, the ends of the load index. The inputs that are low in the row fall as CLK first falls, their 50 % points together, which the timing contract allows.

X and Y are judged where CLK, rising again, passes 20 % of its swing. Y of a false row is judged where CLK, falling again, passes 80 %, and Y of a true row at its highest after the second evaluate starts, as the least high width is characterised. The bench prints the level of X, every internal node and Y of every row at both points.

#### 2.2.2 Cascade and monotonicity

Each cell has one cascade deck per CLK slew. A first slice, for every row in which it stays low, drives one input of a second slice, and the second slice's other inputs take the highest states in which that input alone decides Y (every other input high for the AND3; B = 0 and C = 1 with A driven for the OA21). The first slice evaluates true, precharges for the least low width and 1 ns more, so that its Y is low before the second evaluate, and then its inputs that are high in the row rise 20 ps after CLK, after the internal nodes were left low. This is the second timing of the droop study. A Y still falling as CLK rises is the setup of the stage it drives, which the setup bench and timing analysis judge.

The cascade row is the least X of every second slice between the two judging points of its evaluate. The monotonicity row is the greatest fall of any Y below its own running peak while CLK is above 80 % of its swing. The bench also prints the same fall counted only once Y has passed VDD/2, which no row judges.

#### 2.2.3 Node range and hold

The node range is the highest and the lowest voltage of X, every internal node and Y in every deck of the cycle bench over the whole run, the precharge phases and the input falls included.

The hold deck takes every false row in which each low input, raised alone, makes Y true, which holds the leakiest row of the cell, and one slice with every input high. CLK rises after 2 ns and stays high for 10 us at 125 C.

#### 2.2.4 Droop

Each cell has one droop deck per CLK slew, with the edges and the least widths of the precharge deck. Every row that cuts X from ground while joining it to internal nodes is one slice in each of two timings, at 1 fF and at 108 fF on Y. Both start with a true evaluate and a precharge of the least low width. In the set timing the row's high inputs stay high, so the precharge reaches the joined nodes through them; in the late timing they fall as CLK falls and rise 20 ps after it, so the joined nodes that are not precharged start from the true evaluate, at ground. The row is VDD less the least X between the two judging points of the evaluate, as a share of VDD. It so holds any shortfall of the precharge as well as the charge sharing.

Each row is run once more at 1 fF in the hold timing. It is the set timing, with each high input of the row falling at its own Liberty hold after CLK falls, on an edge of the first data slew of its hold table (6 ps). The hold is the entry of the input's table at that slew and the deck's CLK slew, read from the corner's Liberty. Where the hold is negative the falls lie inside the high phase and couple X down through the gate-drain capacitance of the falling devices.

The hold decks run the same rows between the index points of the hold table: data slews of 13, 22, 30, 45, 70 and 100 ps, each with CLK slews of 18.6 and 28 ps, one deck per pair, with the least widths that timing analysis reads from the pulse-width tables at that CLK slew. Each hold is read from the table as timing analysis reads it, linear between the index points and along the end segments beyond them. A row's high inputs fall together at the latest of their holds and at each of the times 0, 5, 10, 15, 20, 30, 40, 60, 80, 100, 150, 200, 300 and 400 ps before CLK's reference that lies later, and once more each at its own hold where those differ. X in a hold slice is judged until CLK falls through its reference, as the hold is defined. The worst droop of every hold slice of both kinds is the row `*_droop_hold`.

Beside each measured droop the bench works out V_final = C_X VDD / (C_X + sum C_i) and a charge balance with the threshold stop and the gate coupling, from the extracted netlist and the kit's models at an operating point. Neither is judged. `make report` writes them from the last sign-off run into `reports/droop.rst`, which says how each term is taken.

#### 2.2.5 Keeper

The keeper bench finds the keeper in the extracted netlist as the PMOS from VDD to X with its gate on Y, and the pull-down devices as the NMOS at X with an input on the gate. With CLK high, port Y held low and the inputs of each weakest conducting row (a true row in which each high input, lowered alone, makes Y false), X is held at 0.2 VDD, and the drain currents give R_keep = 0.8 VDD / I_keep and R_pdn = 0.2 VDD / I_pdn. A second operating point lets X free and takes where it settles. Every sign-off corner runs its own models and `mos_sf` and `mos_fs` at 125 C and -40 C at 1.08 V, and prints the least ratio and the highest X.

#### 2.2.6 Upset

The upset bench strikes each node of a slice with a double-exponential current of 5 ps rise and 50 ps fall time constant, 1 ns after CLK rises, each strike on its own instance of the extracted slice in one deck per cell and corner. Y drives one `sg13g2_inv_1`. The current enters at the terminal of the node's largest diffusion of the struck polarity, found in the extracted netlist by its connections: an N+ diffusion collects electrons and pulls its node down, a P+ diffusion collects holes and pulls it up. The strikes are given in the following table.

| State      | Inputs                                                  | Node and polarity struck |
|------------|---------------------------------------------------------|--------------------------|
| precharged | for each node, one false row for each set of nodes that it is joined to, where the foot does not ground it | X N+, every internal node N+, Y P+ (in the first row only) |
| evaluated  | each weakest true row, held high                         | X P+, every internal node with a P+ diffusion (the precharged ones), Y N+ |

An internal node is struck where it is cut from X too. Pulled below ground, it turns on the device above it, whose gate is low, and X discharges: `n1` of the AND3 with every input low flips the slice at 14.16 fC at tt and 12.21 fC at ss.

A strike upsets the slice when Y crosses VDD/2 after it, or when X ends the window, 1 ns after ten fall time constants, on the other side of VDD/2. Before every strike X and Y must lie within 0.1 VDD of their rails, or the run fails. The critical charge is the least upsetting charge, found by bisection from 0 to 100 fC in 10 steps, all strikes of the deck searched side by side in one ngspice session, so each lies within 0.098 fC above the greatest charge that held. A node that holds at 100 fC is printed as above 100, and a node with no vulnerable state (the foot's drain, which the foot grounds whenever CLK is high) is listed as such. The row is the least critical charge of the cell at the 5/50 ps pulse.

At tt the bench also searches a 5/200 ps pulse, which is reported and not judged. At every corner the same deck strikes the output of the kit's `sg13g2_inv_1`, from the kit's schematic netlist and loaded by one more, low on its PMOS drain and high on its NMOS drain, as the reference. The bench also works out a hand estimate for X in its softest row: the least pulse charge that has taken C_X (VDD - V_M) off X, net of the keeper's current I_keep at V_M, by some time after the strike. C_X is read from the extracted netlist and the kit's models as in the droop study, and V_M is the level of X at which Y crosses VDD/2. `make report` writes the figures of the last sign-off run and the spacing study into `reports/upset.rst`.

Strikes while CLK is low are not simulated, because the precharge devices then drive X and `n1`. A node struck while it is cut from X and joined to X later by an input that rises in the evaluate is not part of the bench. `tests/test_upset.py` strikes `n1` of the AND3 that way at tt (design review, D31), and nothing upsets below the charge that flips `n1` directly.

#### 2.2.7 Spacing of sensitive diffusions

`droopguard.spacing` reads the built GDS with the kit's layers and the node labels, extracts the connectivity from the diffusion through Cont, Metal1, Via1, Metal2, Via2 and Metal3 with KLayout, and tags every drain diffusion of X, Y and the internal nodes with its net, its polarity and the state in which it collects upsetting charge. Tap diffusions are left out. In each slice it gives the least edge-to-edge spacing from an N+ diffusion of X to a P+ diffusion of Y, the pair that together defeats the keeper while X is high. In the stack it gives the least spacing from an N+ diffusion of X to one of the neighbouring bit across a shared VSS rail, and apart from it the P+ drains of X across a shared VDD rail, which are harmless while X is high. A slice without the `x` or `Y` label, or with a labelled node that reaches no diffusion, fails. `make spacing` writes `build/spacing/spacing.json`, which `make` also builds.

#### 2.2.8 Other benches

`stack_logic` drives one clock into the three spines, with a 4 ns cycle (1.9 ns low and 1.9 ns high, 100 ps edges), and moves the inputs only while CLK is low. The input patterns are computed from the networks: over 16 cycles every slice of every column sees every row of its column's truth table, the inputs fed by an earlier column included, and each bit takes the sequence turned by its index, so that neighbouring bits differ. X and Y of every slice are judged in the 50 ps before CLK rises, and Y against its truth table in the 50 ps before CLK falls.

`end_slice` takes the spine capacitance as the charge that a CLK ramp draws over its swing, on the extraction. The rail ratio is the resistance across the slice of the end slice's VSS Metal1 beside the half rail of the bit it abuts, over that of a rail between two bits, in a strip model along the rail (Metal1 at 0.110 ohm per square, the kit's typical value), taken against every column of the stack. A ratio at most 1 means the column's VSS rail has no weak end.

#### 2.2.9 Figures

The figures of the cycle and hold benches are given in the following table, from the whole `signoff run signoff/droopguard.toml` of this change, run on the build of `make` in the working tree. Shares are of VDD.

| Row              | Limit          | `dg_and3_1` tt / ss | `dg_oa21_1` tt / ss | `dg_oa211_1` tt / ss |
|------------------|----------------|---------------------|---------------------|----------------------|
| `precharge_x`    | at least 0.95  | 0.9686 / 0.9529     | 0.9483 / 0.9508     | 0.9439 / 0.9412      |
| `precharge_y`    | at most 0.05   | 0.894 / 0.904       | 0.908 / 0.912       | 0.909 / 0.916        |
| `evaluate_true`  | at least 0.9   | 0.991 / 0.999       | 0.989 / 0.999       | 0.991 / 0.999        |
| `evaluate_false` | at most 0.1    | 0.141 / 0.197       | 0.196 / 0.259       | 0.130 / 0.178        |
| `monotonic_y`    | at most 0.05   | 0.060 / 0.066       | 0.086 / 0.092       | 0.079 / 0.102        |
| `cascade_x`      | at least 0.8   | 0.981 / 0.980       | 0.967 / 0.966       | 0.982 / 0.982        |
| `node_high`      | at most 0.3 V  | 0.402 / 0.376       | 0.447 / 0.398       | 0.426 / 0.389        |
| `node_low`       | at least -0.3 V | -0.406 / -0.404    | -0.367 / -0.363     | -0.424 / -0.416      |
| `hold` (125 C)   | at least 0.9   | 1.000 / 1.000       | 1.000 / 1.000       | 1.000 / 1.000        |
| `hold_evaluated` (125 C) | at most 0.05 | 0.00003 / 0.00018 | 0.00001 / 0.00004 | 0.00002 / 0.00012 |

Only the evaluate, cascade and hold rows are met, with `precharge_x` of the AND3 at both corners and of the OA21 at ss. The others stand in `signoff/pending` with these values, for the following reasons.

- `precharge_x` is missed by up to 0.009 VDD in a row whose inputs fall as CLK falls. The least low width is characterised with every input held high, and a falling input couples X down through its gate-drain capacitance.
- `precharge_y` and `evaluate_false` are missed because the least low width leaves Y's own fall out, as section 2.1 describes. Y is still near 0.9 VDD as the next evaluate starts, and at 108 fF the fall of Y after a true evaluate outlasts both least widths.
- `monotonic_y` is missed as a true evaluate starts. X falls fast and pulls Y below ground through the inverter's gate-drain capacitance before the PMOS lifts it.
- `node_high` is missed on `n1`, which floats high in evaluate while CLK and the inputs rising just after it couple it up. `node_low` is missed on `n2`, which floats low in precharge while the falling inputs couple it down. These are the levels in the cycle bench's input timings, and other legal input timings take `n1` higher and `n2` lower. The circuit change is open.

The droop and keeper figures are given in the following table, from the whole `signoff run signoff/droopguard.toml` of this change that wrote `reports/droop.rst`. Every row is met. The keeper figures are the worst over the five conditions of each run, `mos_sf` at 125 C in every case, so tt and ss read the same.

| Row              | Limit          | `dg_and3_1` tt / ss | `dg_oa21_1` tt / ss | `dg_oa211_1` tt / ss |
|------------------|----------------|---------------------|---------------------|----------------------|
| `droop`          | at most 0.1    | 0.0306 / 0.0407     | 0.0458 / 0.0452     | 0.0541 / 0.0579      |
| `droop_hold`     | at most 0.1    | 0.0862 / 0.0876     | 0.0865 / 0.0880     | 0.0876 / 0.0891      |
| `keeper_ratio`   | at least 4     | 6.81 / 6.81         | 8.94 / 8.94         | 6.76 / 6.76          |
| `keeper_settle`  | at most 0.2    | 0.105 / 0.105       | 0.077 / 0.077       | 0.106 / 0.106        |

The droop of these cells comes less from charge sharing than from two other effects. At the fastest CLK edge and 1 fF, X starts the evaluate short of VDD by the precharge shortfall of D19 and does not fall below that start, and every worst droop of the table is of that kind. Where Y is still high from the true evaluate as CLK rises, its fall couples X down through the inverter's gate-drain capacitance before the keeper is on: X falls below its start by up to 0.029 VDD in the set timing and not at all in the late one, and by as much in the rows that join only the precharged `n1` as in those that also join `n2`. In the late timing CLK and the rising inputs lift `n1` above VDD (design review, F1) before it shares with `n2`, which offsets the sharing. The formula, which starts `n2` at ground and counts no coupling, gives 0.18 VDD for the AND3's row 110 and 0.23 to 0.24 VDD for the OA211's rows with `n2` joined. The charge balance gives no droop in the set timing and a rise of X in the late one, up to 0.22 VDD on the OA21's row 110 at tt.

In the `droop_hold` row every worst slice lies where the false row sets the hold, and X keeps 0.910 VDD or more against the 0.91 VDD of the hold search. The AND3 (row 110) and the OA211 (row 1001) droop most with each input falling at its own hold on 6 ps edges with 18.6 ps CLK edges, in the droop deck. The OA21 droops most in row 110 with A and B falling together at their hold in the hold decks, 7.7 ps after CLK's reference at 45 ps data edges at tt and 9.7 ps after it at 70 ps at ss, both with 18.6 ps CLK edges; the data edge starts before its reference and overlaps CLK's fall.

The upset figures are given in the following table, from the whole `signoff run signoff/droopguard.toml` of this change that wrote `reports/upset.rst`, and from `make spacing` on the same build. The row is met by every cell at both corners. In every cell and at both corners the softest strike is X with every input low, on the N+ drain of its top pull-down device, and the ratio is to the output of `sg13g2_inv_1` struck high, which holds 17.58 fC at tt and 11.52 fC at ss.

| Figure                                     | `dg_and3_1` tt / ss | `dg_oa21_1` tt / ss | `dg_oa211_1` tt / ss |
|--------------------------------------------|---------------------|---------------------|----------------------|
| `critical_charge`, 5/50 ps (fC, at least 5) | 7.03 / 5.76        | 7.32 / 5.96         | 7.42 / 6.15          |
| ratio to the kit inverter                  | 0.40 / 0.50         | 0.42 / 0.52         | 0.42 / 0.53          |
| the same strike at 5/200 ps (fC, tt only)  | 12.21               | 12.50               | 12.70                |
| hand estimate at 5/50 ps (fC)              | 6.66 / 4.94         | 7.06 / 5.29         | 7.01 / 5.23          |
| X N+ to Y P+ spacing (um)                  | 2.095               | 2.509               | 2.095                |

X is the softest node because it holds its level on the keeper alone, a 0.20/0.18 um PMOS, with 5.2 to 5.9 fF on it. At ss every internal node takes 7.42 fC or more and Y 10.64 fC or more; an internal node cut from X takes more than one joined to it, because its strike must first pull it below ground far enough to turn on the device above it. The compact slice brought the N+ drain of X and the P+ drain of Y closer, from 3.289 to 2.095 um in the AND3 and the OA211 and from 3.569 to 2.509 um in the OA21, so one particle track reaches both more easily; the critical charge of X fell by 4 to 5 % in the AND3 and 3 % in the OA21, and held or rose in the OA211. In `dg_stack8` the least spacing from an N+ drain of X to one of the neighbouring bit across a VSS rail is 4.390 um (the OA21 column, bits 1 and 2), and the P+ drains of X across a VDD rail are 2.760 um apart (the AND3 column). `reports/upset.rst` gives every strike, the kit inverter at both pulses and both corners, and the hand estimate.

The other figures of this run are given in the following table.

| Row                     | Limit           | tt        | ss        |
|-------------------------|-----------------|-----------|-----------|
| `oa21_setup_parallel`   | at most 0.1     | 0.0042    | 0.0060    |
| `oa21_setup_parallel_x` | at least 0.9    | 0.9013    | 0.9039    |
| `stack_precharge_x`     | at least 0.95   | 1.0000    | 1.0000    |
| `stack_precharge_y`     | at most 0.05    | 2.1e-6    | 6.0e-6    |
| `stack_evaluate_true`   | at least 0.9    | 1.0000    | 1.0000    |
| `stack_evaluate_false`  | at most 0.1     | 7.5e-6    | 1.3e-5    |
| `end_spine_capacitance` | at most 1.0 fF  | 0.144 fF  | 0.144 fF  |
| `end_rail_ratio`        | at most 1.0     | 0.737     | 0.737     |

Every row of this table is from the run named above. The X row stands close to its limit by design, because the Liberty setup is the passing end of a bisection on the same 0.9 VDD, which binds before Y's 0.1 VDD at every point. Its worth is the state: a setup taken with A = 1 and B = 0 would let Y reach 0.12 to 0.2 VDD.

The stack's rows are taken on the stack's own extraction, whose rails are joined by its power straps (section 1.3), with no tie and no declaration that the level above joins them.

#### 2.2.10 Checks of the benches

`tests/test_cycle_bench.py` runs the cycle bench of each central cell on its extraction at tt and judges each row by the limits of the sign-off configuration. The misses above are listed there as expected failures with their causes, and the met rows must pass. The same file runs the hold deck of each cell at tt and 125 C, and checks the figures of the AND3 against ngspice's own measures on the same decks, taken at CLK's own crossings. `tests/test_patterns.py` checks the patterns against lists worked out from the networks, among them the ground-isolating rows of the OA211. Sign-off's `faults` check plants the removed output inverter in `dg_and3_1`, and the cascade row catches it (X of the second slice at 0.056 VDD at ss). It also plants the OA211 with its `n1` precharge removed from the cell table, and the droop row catches it (0.446 VDD at tt and 0.466 VDD at ss, row 1100 in the late timing). A third fault gives A and B of the OA21 the hold of the true row alone at every point of the hold index in both committed Liberty files, and the droop row at the hold catches it (0.169 VDD at tt and 0.180 VDD at ss, row 110, 13 ps data and 18.6 ps CLK edges). A fourth puts A and B back on 3 by 3 hold tables over 18.6, 174 and 640.8 ps with the values that the characteriser gave on that index before, and the same row catches it between the index points (0.141 VDD at tt and 0.159 VDD at ss, row 110, 22 ps data and 18.6 ps CLK edges).

`tests/test_droop_bench.py` checks the formula and the charge balance against hand calculations, among them the study of a small netlist written for the test, `tests/cases/droop_bench/share.spice`, whose wiring capacitances give V_final = 0.825 V. It runs the AND3's droop bench on its extraction at tt, with one hold deck (22 ps data and 28 ps CLK edges), and takes the least X of the worst slice of both rows again with ngspice's own measure. It checks the hold slices' sources and fall times, the first fall at the latest hold just either side of a later time, holds between and beyond the index points against a hand calculation and against OpenSTA, the least widths read between and below the pulse-width index, that a hold slice is judged up to CLK's reference where the others stop at CLK's upper slew threshold, and that a Liberty without a hold table or with a hold that is not a number fails. `tests/test_keeper_bench.py` checks the ratio against a hand calculation and, on each central cell's extraction at tt, that the source holding X carries the pull-down's current less the keeper's to within 0.1 %, and that a ratio of at least 4 goes with a free X at most 0.2 VDD. `tests/test_droop_report.py` writes the report from study files copied from a run.

`tests/test_upset.py` checks the search with made-up thresholds in both orders and just either side of the bound, the judging of a strike just either side of VDD/2, the strikes that each central cell's extraction gives, and that a missing node, a garbled netlist and a device without its diffusion area fail. It runs the pulse source into a 1 kohm load and takes its charge back from the load's voltage, within 0.2 % of the charge asked for and in the diffusion's direction, at both fall time constants. On the AND3's extraction at tt it strikes X in its softest row with the right polarity and four nodes with the wrong one, which must give no upset at 100 fC, and sets the critical charge of X beside the hand estimate, within a factor of 1.33 either way at both pulses. It also strikes `n1` cut from X and raises A and B 0.6 ns later (design review, D31). Sign-off's `faults` check plants the AND3 without its keeper, and the critical charge row catches it (3.32 fC at ss, 3.71 fC at tt). `tests/test_spacing.py` draws a test slice with the placer from `tests/cases/spacing/pairs.py`, with an X N+ to Y P+ pair 1.00 um apart and another 1.01 um apart in both places, a P+ drain of X and two taps nearer than either, and a 4-bit stack of it, and checks the figures, the pair taken and the failure on a missing label. `tests/test_upset_report.py` writes the report from study files copied from a run, and checks that the spacings in the committed report are those of the GDS just built.

`tests/test_slice.py` checks the placer's chains against the networks: the series path of the AND3, the OA21's pair sharing X, the path with the fewest X strips of two in either order, an order that is no path, the chains of each central cell with the foot at the pull-down's width and at 1.5 um, and the OA211's later chain hung from the strip of its top net. It checks that a gate pad off its track fails, that an end slice of columns of unequal width fails, that a slice is a whole number of tracks wide, and the least width just at and 5 nm past a track edge for NMOS and PMOS Activ, Metal1 and Metal2. `tests/test_table.py` checks the sizing ranges at both ends and 5 nm past them, the finger count at and past the limit, and a keeper length past its range. `tests/test_wiring.py` checks the wiring of named nets against the capacitances that the comments of `tests/cases/droop_bench/share.spice` add up, and that a net that is not in the netlist, a garbled capacitor, a missing netlist and a missing cell fail.

`tests/test_points.py` checks that each dimension of the hypercube hits each of its 8 strata once, that every snapped size lies in its range on the 0.01 um step and loads in the table, that the corners are the ends of the ranges, that one seed gives the same points, the folding of the greatest inverter PMOS into four fingers and of widths whose fingers fall off the step, that the OA211 never drops its kept `n1` precharge while the AND3's points both drop and keep theirs, and the verdict read from a report that passes, one whose LVS fails, and a missing, a garbled and an incomplete one, which must fail. Its full run builds and judges all 30 points, which must pass or be listed in `tests/cases/points/misses.toml`, and compares the committed `reports/points.rst` with the report of that run.

`tests/test_rails.py` checks the resistance to the port on a small netlist whose resistances its comments work out (`tests/cases/rails/ladder.spice`), in both orders of its resistors, and on the case of two rails joined only through the substrate, which must fail. It checks the limit at 999.9 and 1000.1 ohm, the first name of equal resistances, and that a piece with no resistor path, a net with no port node, a resistor without a value, a garbled device line and a missing netlist fail. On the built extractions it finds every supply node of the three central cells and the stack within 1 kohm of its port, and drives 1 A into the stack's farthest VSS node in ngspice with the port grounded, where the voltage must equal the resistance within 0.1 %. `tests/test_stack.py` counts the strap cuts on the rails of the built stack, two on every rail of the strap's net and none on the other's, and draws the stack again with the straps moved in a copy of the template: a VSS strap whose landing lies 0.21 um from the OA211's D wire builds and one at 0.205 um fails, a VDD strap 0.24 um from the spine builds and one at 0.235 um fails, and a Via1 cut with 0.045 um of rail beyond it fails. `tests/test_lef.py` checks that the stack's supply pins are the Metal4 straps alone and that its cuts are obstructed.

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
| `make benches` | writes the bench decks of `droopguard.benches` and `droopguard.cycle_bench` into `build/benches/`, every corner's from the committed Liberty |
| `make views`   | copies the built CDL, LEF, Liberty and Verilog into `cdl/`, `lef/`, `lib/` and `verilog/` |
| `make extract` | writes `build/extracted/CELL.spice` with `signoff extract`        |
| `make waveform` | measures the input edge of `sg13g2_buf_4` again into `signoff/waveform.toml` |
| `make signoff` | runs `signoff run signoff/droopguard.toml`                         |
| `make spacing` | writes the spacing study of the built GDS into `build/spacing/spacing.json` |
| `make report`  | writes `reports/droop.rst` and `reports/upset.rst` from the last sign-off run and the spacing study |
| `make points`  | builds 8 Latin-hypercube sizing points and the two corners of the box of each central cell under `build/points/`, judges each with `signoff run --only drc,lvs` and writes `reports/points.rst` (section 1.1); not part of `make` |
| `make block`   | places and routes the stack among kit flops with ORFS into `build/block/`, then checks its power grid with OpenROAD and its GDS with the kit's DRC deck (section 1.5); not part of `make` or CI |
| `make clean`   | removes `build/`                                                   |

Characterisation takes 11 to 17 minutes per cell and corner on one core (1,871 to 2,451 ngspice runs, timed with six running side by side on an eight-core machine, in the `make` of this change), and `make -j` runs the cells and corners side by side. CI runs one job a core.

Editing one cell's entry in `cells/cells.toml` remakes that cell alone, because the Makefile splits the table into one record file per cell and rewrites only the records that changed.

## 4. Flow

Each cell is built in the steps of the following table. Only sources and the views in `cdl/`, `lef/`, `lib/` and `verilog/` are committed.

| Step | Module                | Writes                         |
|------|-----------------------|--------------------------------|
| 1    | `droopguard.table`    | checked cell records (`build/records/`) |
| 2    | `droopguard.netlist`  | `build/cdl/CELL.cdl`, from the cell table and never from layout |
| 3    | `droopguard.magic`    | `build/devices/*.gds`, one per distinct device size, from the kit's Magic generators |
| 4    | `droopguard.slice`    | `build/gds/CELL.gds`, placed and wired by the layout source `layout/CELL.py`, with the slice's width in tracks printed |
| 5    | `droopguard.lef`      | `build/lef/CELL.lef`, CLASS BLOCK |
| 6    | `signoff extract`     | `build/extracted/CELL.spice`, with R and C |
| 7    | `droopguard.characterise` | `build/characterise/CORNER/CELL.json`, one ngspice session per cell and corner |
| 8    | `droopguard.liberty`  | `build/lib/droopguard_CORNER.lib` |
| 9    | `droopguard.verilog`  | `build/verilog/CELL.v`, from the tt Liberty |
| 10   | `droopguard.benches`  | `build/benches/*.sp`, bench decks written from the cell records, the CDL and the committed Liberty |
| 11   | `droopguard.spacing`  | `build/spacing/spacing.json`, the spacing of sensitive diffusions in the built GDS |

`droopguard.slice` places a device by an anchor of its Activ box and draws the template's rings, rails and spine. `droopguard.domino` is the placer of the logic slices (section 1.1), whose layout sources only call it, and `droopguard.stack` is the placer's array mode, which reads each column's width from its built GDS. An end slice is built after the columns it closes, at their width. Layers and rule values of the kit are in `droopguard.kit`. The stack is remade when one of its slices is, from the prerequisites in `build/records/parts.mk`.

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
| OpenROAD-flow-scripts | the test block of `make block`, from `$FLOW_HOME` with its ihp-sg13g2 platform |
| Icarus Verilog, Verilator, Yosys, OpenSTA | tests of the Verilog and Liberty views |
| IHP SG13G2 kit  | in `$PDK_ROOT/ihp-sg13g2`                        |

## 7. Repository

| Path            | Contents                                                |
|-----------------|---------------------------------------------------------|
| `droopguard/`   | the Python package                                      |
| `cells/`        | cell table and template                                 |
| `layout/`       | one layout source per slice and the stack               |
| `block/`        | ORFS configuration, Verilog, constraints and power grid of the stack's test block |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, generated and compared with the built ones by sign-off |
| `signoff/`      | sign-off configuration and pending list                 |
| `benches/`      | the input edge bench, kept as a source; the decks written from the cell table go to `build/benches/` |
| `doc/`          | design review table                                     |
| `reports/`      | short reports of runs; `droop.rst` is generated by `droopguard.droop_report`, `upset.rst` by `droopguard.upset_report` and `points.rst` by `droopguard.points` |
| `tests/`        | pytest, with `cases/` and `faults/`                     |
| `.ci/run`       | continuous integration                                  |
