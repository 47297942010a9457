.. ----------------------------------------------------------------------
.. design_review.rst
.. Design review findings and how each is covered.
.. ----------------------------------------------------------------------

========================
droopguard design review
========================

1. Scope
========

This table carries every finding of the design review of the droopguard architecture, and the cases found later, with the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the entry names the later step and the row of ``signoff/pending`` that stands for it.

Findings from the design review of the plan are keyed O (ordinary operation), L (limits, errors and mode changes) and B (budgets). Cases from the second review of the plan are keyed R. Cases found while building are keyed D.

2. Findings of the design review
================================

The findings of the design review are listed in the following table. Serious findings break a limit of the specification or the CI budget; moderate ones make a check wrong or blind.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Key
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - O1
     - After a true evaluate, ``n1`` and ``n2`` of the AND3 start near -0.15 V. With C low, A and B rise just after CLK, and X droops 143 to 197 mV at ss against a limit of 108 mV (0.1 VDD). The OA21 behaves alike.
     - serious
     - A 0.30 um precharge PMOS on ``n1`` is part of the starting point of the AND3, OA21 and OA211. ``dg_and3_1`` carries it in the cell table and layout.
     - Droop bench of every cell at tt and ss (pending row ``droopguard:spec:and3_droop``), and the OA211 fault without its ``n1`` precharge (``plan:fault:oa211_precharge_removed``).
   * - B1
     - The textbook charge-sharing formula gives a droop of 0.55 VDD for the same case, where a transistor-level run gives 0.21 V without keeper and 0.08 V with one.
     - serious, as support for O1
     - The formula is reported beside the measured droop and not gated, with a charge balance that adds the threshold stop and the gate coupling.
     - Droop report (``plan:study:droop_formula``).
   * - O2, B2
     - A 0.20/0.26 keeper over a 0.8 um stack gives a critical charge on X of 4.7 fC at ss for a 5/50 ps pulse, under the 5 fC floor, while its divider ratio of about 10 is far above the rule.
     - serious
     - Stack widened to 1.00 um, keeper started at 0.20/0.18, ratio taken at X = 0.2 VDD. ``dg_and3_1`` uses these sizes.
     - Rows ``*_critical_charge`` at tt and ss, met by every central cell (least 6.05 fC, X of the AND3 and OA211 at ss, ``reports/upset.rst``), and the keeper rows.
   * - L1
     - With a 0.20/0.13 keeper and the full stack on, X settles at 0.23 VDD at sf, 125 C and 1.08 V, above 0.2 VDD, at a corner that the library corners never run.
     - serious
     - The keeper bench also runs ``mos_sf`` and ``mos_fs`` at 125 C and -40 C and 1.08 V and reports the worst; the keeper starts at 0.20/0.18.
     - Keeper rows (``droopguard:spec:and3_keeper_ratio``, ``droopguard:spec:and3_keeper_settle``).
   * - B3
     - Dense grids, every upset state at two pulse widths and both corners, benches run twice, and faults that remake every cell came to about 1,060 core minutes.
     - serious
     - A Make prerequisite per cell record, so a change to one record remakes that cell alone; fault builds that remake only the patched cell; 5 by 5 delay and 3 by 3 constraint grids with 8 bisection steps; invariant tests at tt only.
     - The per-cell records are in the Makefile, and ``tests/test_make.py`` checks with ``make -n`` that editing the AND3's record remakes the AND3 and the stack built from it, and no other slice. CI prints its own wall time (``.ci/run``).
   * - O3
     - CLK to Y of the OA21 is 7 % slower with one branch of the parallel group on than with all inputs high, beyond the 5 % that sign-off allows.
     - moderate
     - Every arc is characterised in its slowest side state.
     - Sign-off ``arcs`` and a test of the side-state picker (``plan:view:liberty``).
   * - O4
     - A pSD band at a fixed y either covers the NMOS gates (pSD.j) or the ntap ring's sides (pSD.d1, and the well tie is lost).
     - moderate
     - pSD is a ring over the ptap ring, reaching the slice edges, and a rectangle 0.03 um inside the ntap ring, both placed from the ring edges by the template.
     - Sign-off ``drc`` and ``lvs`` on ``dg_and3_1``, ``dg_oa21_1``, ``dg_oa211_1``, ``dg_end`` and ``dg_stack8``, where mirrored bits and end slices abut in all three columns.
   * - O5
     - With hold taken to "Y rises fully", an input may fall 300 ps into evaluate, and a purely combinational Verilog model then drops Y while the transistors keep it.
     - moderate
     - ``precharge = "!CLK"`` on every logic slice in the sign-off configuration, a Verilog model that holds Y until CLK falls, and one point of each constraint compared with a second simulation. The second review (R1, R2) moves the hold check to CLK falling.
     - Sign-off ``logic`` once Verilog exists (``droopguard:logic:dg_and3_1/*``) and ``plan:bench:constraint_comparison``.
   * - L2
     - A keeper bench that reads the keeper current by device name errors on an extracted netlist, whose devices are renumbered.
     - moderate
     - Benches reach the cell only through ports and labelled nets; the placer labels ``x`` and every internal node in the top cell.
     - ``tests/test_extract.py`` checks that the extracted ``dg_and3_1`` keeps ``x`` and ``n1``; the keeper row once its bench exists.
   * - L3, B4
     - The sizing loop extracted with C only and was checked against an RC extraction, differing by up to 15 %; its area column was constant; a full grid gave 1,024 points.
     - moderate
     - Each point goes through ``signoff extract`` in sign-off's mode, cheap screens run first, 96 seeded points, and area uses the width each point needs.
     - Agreement test of the chosen point (``plan:study:sizing``).
   * - L4
     - Fault patches to the cell table without a build change nothing, and a layout source that places devices by name crashes when the keeper is gone.
     - moderate
     - Every fault entry has a build that remakes its cell, and layout sources take their device list from the cell record.
     - ``tests/test_slice.py`` builds ``dg_and3_1`` without its keeper and without its ``n1`` precharge. Sign-off ``faults`` catches ``keeper_deleted`` (``make cell-dg_and3_1``) and ``oa21_inputs_swapped_lvs`` (``make cell-dg_oa21_1``, layout source only); the other planted faults are in ``plan:fault:*``.
   * - L5
     - The least X-to-Y spacing was found between two P+ diffusions that cannot upset the gate, while the real pair (N+ of X against P+ of Y) lies 1.5 to 2 um apart.
     - moderate
     - Diffusions are tagged with polarity and vulnerable state; the study reports X N+ to Y P+ in a slice and X N+ to X N+ across the VSS edge, and X P+ to X P+ across the VDD edge apart. On the built slices the real pair is 3.289 um apart edge to edge in the AND3 and OA211 (2.75 um across and 1.805 um up) and 3.569 um in the OA21, more than the 1.5 to 2 um of this finding.
     - ``droopguard.spacing`` and ``tests/test_spacing.py``, whose test slice, drawn by the placer, holds pairs 1.00 and 1.01 um apart in both places, a P+ drain of X and taps nearer than either, and a stack of it; ``reports/upset.rst``.
   * - B5
     - Resistance extraction on a cell with no devices can fail, and a spine skew row with an ideal source measures about 0.2 ps.
     - moderate
     - ``parasitics = "c"`` on the end slice and the spacer; the skew row waits for the clock driver slice.
     - Sign-off ``pex`` on ``dg_end`` passes; ``plan:bench:spine_skew``.

3. Cases of the second review
=============================

The cases of the second review of the plan are listed in the following table. Each was run in ngspice before it was entered, and the runs are summarised in ``reports/second_review.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Key
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - After a true evaluate of the AND3, the inputs fall after a hold measured from CLK rising. X floats low with every device off, and at tt and 125 C leakage lifts it until Y falls at 2.0 to 2.8 us and the keeper latches a false 0. At ss, X reached 0.54 V after 10 us.
     - serious
     - True inputs must stay high until CLK falls, so that the pull-down holds X low through evaluate. The circuit is unchanged. With the inputs held, X stayed at 8 uV or less.
     - ``and3_hold_evaluated`` row (hold bench, 10 us at 125 C, X low with the inputs high) and the fault ``inputs_fall_in_evaluate``, which the row catches at tt. Liberty and Verilog take the rule later (``plan:view:liberty``, ``plan:view:verilog``), and the upset bench strikes this state (rows ``*_critical_charge``).
   * - R2
     - A hold timed from CLK rising lets A fall before a late C rises, so the pull-down never conducts; at 20 fF and 100 fF on Y, the hold found at 5 fF no longer keeps Y high.
     - serious
     - The hold check is taken against CLK falling (``hold_falling``, ``fall_constraint``), in Liberty and in Verilog, which is the rule of R1.
     - ``plan:view:liberty`` and ``plan:bench:hold_late_input`` (late input, largest load).
   * - R3
     - No least CLK low width is specified. At 50 ps the AND3 ends precharge with X at 0.29 V and gives a wrong Y; the least width that meets the levels of section 5.1 and the droop limit was 162 ps at tt and 222 ps at ss on the extracted cell.
     - serious
     - Least CLK low and high widths are characterised and written in Liberty and Verilog; the precharge and droop benches run at the least low width. The low width is taken at every load of the index (D16) with every input high, and not yet in the worst input state (D19).
     - Rows ``*_precharge_x`` of the cycle benches; the droop bench (``droopguard:spec:and3_droop``).
   * - R4
     - Setup found with one input falling is too short when a parallel group falls together: at that setup a NOR4 with four falling inputs latches Y high, and C of the OA21 with A = B = 1 lifts Y to 0.14 VDD at tt and 0.19 VDD at ss.
     - serious
     - Setup is characterised in the fastest-discharging state, with every input of a parallel group falling together and every series group on.
     - ``plan:view:setup_state`` and ``plan:bench:setup_parallel_falls``, with the OA21 and NOR4 cells.

4. Findings after the first landing
===================================

The findings made on the first landed slices are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Key
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - On the extracted AND3, CLK and the rising inputs couple the floating ``n1`` to 1.66 V at tt and 1.78 V at ff, and X to 1.38 V at ff, forward-biasing the ``n1`` precharge drain into the N-well by up to 0.58 V.
     - serious
     - A node-range row: every node between -0.3 V and VDD + 0.3 V at every corner. Where a cell misses it, the circuit or layout changes, not the limit. The rows are built and every central cell misses them (``n1`` up to VDD + 0.44 V at tt on the OA21, in the cycle bench run of this change); the circuit change is open.
     - Rows ``*_node_high`` of the cycle benches, pending with their measured values.
   * - F2
     - The first AND3 layout source placed devices by offsets that belong to one L and finger count, and built one series chain from every pull-down device, so a parallel group or a sizing point broke it.
     - moderate
     - Fixed. ``droopguard.domino`` draws every logic slice from its cell record. It takes the columns of the pull-down network and the device order from the network expression and the input tracks, places every device by the boxes of the generated devices against what is drawn already, folds a PMOS wider than the template's finger limit, and sets the slice's width to the least whole number of tracks. The layout sources only call it, and no position in it depends on a device size. The sizing ranges are in the cell table's schema.
     - Sign-off ``drc`` and ``lvs`` on the three central cells; ``tests/test_slice.py`` (chains of each network, the foot in its own column, a pad off its track); ``make points`` and ``tests/test_points.py``, 8 Latin-hypercube points of each central cell and the two corners of the box judged by ``signoff run --only drc,lvs`` (``reports/points.rst``).
   * - F3
     - On the extracted AND3 at tt, C falling at its Liberty setup with A = B = 1 keeps Y at 0.045 VDD, but X falls to 0.57 VDD before the keeper restores it; X stays at or above 0.9 VDD only when C falls about 30 ps earlier.
     - serious
     - Fixed. The characteriser's setup holds X at or above 0.9 VDD as well as Y at or below 0.1 VDD, and the tables were characterised again at tt and ss. The AND3's C setup at 174 ps edges moved from -169.0 to -107.6 ps at tt, where X's least is 0.909 VDD; at -139 ps X still falls to 0.74 VDD, so the shift is about 60 ps, not 30. The OA21 setup bench judges X as well (row ``oa21_setup_parallel_x``).
     - ``tests/test_second_simulation.py`` (setup point with straight ramps, Y and X); ``tests/test_setup_bench.py`` (the binding level within 0.05 VDD of its bound at the setup, failed 40 ps short); row ``oa21_setup_parallel_x``.
   * - F4
     - The stack's VSS and VDD rails are cut at every bit edge, so its extraction joins bits 1 to 7 to the VSS port only through the substrate (about 0.7 Mohm), the stack bench floats those rails to 0.8 V, and a block must reach 16 Metal1 pieces inside the macro to power it.
     - moderate
     - Fixed. Every column carries a VDD and a VSS strap of Metal3 under Metal4, placed by the template, which joins every rail of its net through Via1 and Via2 (section 1.2 of the README). The stack's LEF has its supply pins on the Metal4 straps alone. The configuration no longer declares the rails joined, and the stack bench runs in sign-off on the stack's own extraction.
     - Sign-off ``drc``, ``lvs``, ``pex``, ``lef`` and the stack bench (``stack_logic``) on ``dg_stack8`` at tt and ss; ``tests/test_rails.py`` (every supply node of the stack's extraction within 1 kohm of its pin); ``tests/test_stack.py``; ``tests/test_lef.py``.
   * - F5
     - With its ``n1`` precharge removed, the extracted OA211 droops at most 0.068 VDD at tt and 0.069 VDD at ss, against 0.025 VDD with the device, so the 0.1 VDD droop row would not catch the planted fault.
     - moderate
     - Open. The limit is the specification's and stays; the fault stays listed with its measured droop until layout and sizes make the internal precharge matter.
     - ``plan:fault:oa211_precharge_removed``.
   * - F6
     - After a true evaluate, CLK falls and the inputs fall; ``n2`` and ``n3`` float low with the foot off and the falling gates couple them below ground (AND3 -0.44 V, OA211 -0.39 V at tt).
     - serious
     - The node range covers the whole cycle, the precharge phase and the input falls included. Every central cell misses it (``n2`` at -0.40 V on the AND3 at tt in the cycle bench run of this change); the circuit change is open.
     - Rows ``*_node_low`` of the cycle benches, pending with their measured values.

5. Cases found while building
=============================

The cases met while building the slices are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Key
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - The kit's Magic generator contacts every source and drain, so the series devices of the stack share a contacted diffusion at 0.51 um pitch, where the plan assumed an uncontacted one. ``n2`` and ``n3`` carry more diffusion and Metal1 than planned, which adds to the droop of the second timing.
     - moderate
     - Kept for the first slices; the droop bench decides. A stack drawn with uncontacted shared diffusion would need devices that the generator cannot draw.
     - ``droopguard:spec:and3_droop``.
   * - D2
     - The generator's ``w`` is the width of one finger, so a two-finger inverter PMOS drawn with ``w = 1.2`` would be 2.4 um wide.
     - moderate
     - ``droopguard.magic`` passes the finger width (W divided by the finger count), and the CDL keeps the total width with ``ng``.
     - Sign-off ``lvs`` on ``dg_and3_1``.
   * - D3
     - A rail centred on the slice edge, as the kit's rails are, puts metal outside the slice boundary, so the LEF size of a block would no longer cover its layout.
     - moderate
     - Each slice draws 0.22 um of rail inside its edge, so abutted or mirrored neighbours form one 0.44 um rail centred on the shared edge, and the end slice supplies the outer half at a column's end.
     - ``tests/test_stack.py`` and sign-off ``lef``.
   * - D4
     - A Via1 on a lone gate pad or a short drain strip leaves Metal1 under 0.09 um2 (M1.d), and a lone Metal2 landing under 0.144 um2 (Mn.d).
     - minor
     - The placer's landings meet the least areas, and the layout source widens the landings on the keeper gate, ``n1`` and the inverter drain.
     - Sign-off ``drc`` on ``dg_and3_1``.
   * - D5
     - The OA211 network A (B + C) D has four nodes of odd degree, so no single diffusion path holds its five devices, and the gate of D lies next to the C track at the left pads.
     - moderate
     - Two columns: C, B and A folded about ``n2`` with their pads on the left, and D and the foot with their pads on the right, joined at ``n2``. D enters on track 0, under both columns, and the foot's clock runs on Metal2 below the lowest ``n1`` landing.
     - Sign-off ``drc`` and ``lvs`` on ``dg_oa211_1`` and ``dg_stack8``.
   * - D6
     - In the stack, the VSS rails of alternate bit edges meet only through the substrate taps, and LVS reports the devices of the upper bits as joined to VSS through the substrate alone.
     - moderate
     - Superseded by the power straps (F4). The rails are joined through metal inside the stack, and only the straps carry the stack's VDD and VSS labels. A clock driver slice will feed each column's spine, which is a pin of its own until then.
     - Sign-off ``lvs`` on ``dg_stack8``.
   * - D7
     - A first patch for the planted fault "A and C of ``dg_oa21_1`` swapped" swapped the gate names of the two devices in the layout source. The input landings join whichever pad lies on the track, so the layout was unchanged and LVS passed.
     - moderate
     - The patch now swaps the names of the A and C pins in the layout, which drives the device next to the foot from A. LVS fails on it (nets ``x`` and ``n2`` wired differently).
     - Sign-off ``faults`` (``oa21_inputs_swapped_lvs``).
   * - D8
     - The first hold bench took CLK high for the least high width, found with Y reaching 0.9 VDD, and asked for the same 0.9 VDD with the input falling early. Y then stood at its threshold with the input held, and its peak moved by 8 mV between falls 180 and 260 ps before CLK fell, so a second simulation with straight ramps still evaluated with the input falling 40 ps before the characterised hold.
     - moderate
     - The least high width is taken with Y reaching 0.95 VDD and the hold with Y reaching 0.9 VDD, so an early fall has 0.05 VDD to spend before it fails.
     - ``tests/test_second_simulation.py`` (hold and pulse widths at 174 ps).
   * - D9
     - With Y at most 0.05 VDD at its end, the least CLK low width at 108 fF and 174 ps edges was 1.36 ns at tt, set by the inverter pulling the largest load down, not by the precharge of X and ``n1``.
     - moderate
     - The least low width asks only for X and every precharged node at 0.95 VDD. Y's fall is timed by the CLK fall arc and by the setup of the stage that Y drives, as a path from CLK falling, which timing analysis follows.
     - ``tests/test_second_simulation.py`` (low width at 174 ps). The Y level of section 5.1 stays a bench row (``droopguard:spec:and3_precharge_y``).
   * - D10
     - OpenSTA reads the ``min_pulse_width`` group of CLK but does not check it in a design, because the combinational arc from CLK to Y makes CLK a clock-tree pin and not a clock end. Timing analysis of a block would then not see a short CLK phase.
     - moderate
     - Fixed. The evaluate is a ``rising_edge`` arc and the precharge a ``falling_edge`` arc from CLK to Y, and CLK carries ``clock : true``. OpenSTA then ends the clock at CLK, checks its pulse widths and times Y as data (D27).
     - ``tests/test_sta_pipeline.py``.
   * - D11
     - The characterised setups of ``dg_and3_1`` are negative (an input may fall up to 412 ps after CLK rises at tt with 641 ps edges), because the foot conducts only once CLK is well up. Verilog's ``$setup`` takes no negative limit.
     - minor
     - Replaced (D28). The limit written as 0 could never fire.
     - ``tests/test_verilog.py``.
   * - D12
     - Sign-off's ``arcs`` check passed leakage and input-pin energies of ``dg_and3_1`` that differ from its own re-simulation by more than its factor of 1.35: the evaluated state's leakage was 74.9 pW in Liberty and 213.4 pW in sign-off at tt, and the energy of C toggling alone 0.004 fJ against 0.27 fJ. The characteriser counted the supply alone, while sign-off counts every source, including the gate leakage drawn from the inputs.
     - moderate
     - Leakage is now the power of the supply and every input source at the operating point, as sign-off takes it. The input-pin energies are small beside an evaluate (25 fJ) and their state is not matched yet; the row ``plan:view:input_pin_energy`` stands for them.
     - Sign-off ``arcs`` (its item texts give both figures); ``plan:view:input_pin_energy``.
   * - D13
     - The VSS rail that ``dg_end`` completes at the end of a column was 3.4 % more resistive than a rail between two bits (ratio 1.0335 in the strip model of ``droopguard.end_slice``, at 0.110 ohm per square). Each bit draws Metal1 straps from its rail to its devices, which widen a rail between two bits, and the end slice drew only its 0.22 um half rail and the ring.
     - moderate
     - The end slice now draws a 0.41 um Metal1 strap across the inside of its ptap ring, joined to its rail. The strap stops 0.22 um short of the ring (M1.e); a first strap 0.42 um tall left 0.21 um and failed M1.e in sign-off's DRC. The ratio is 0.721 and the spine capacitance went from 0.140 to 0.144 fF (``signoff run`` of this change, tt and ss alike).
     - Sign-off row ``end_rail_ratio``; ``tests/test_end_slice.py``.
   * - D14
     - In the netlist that sign-off extracts for ``dg_stack8``, the VSS rails of bits 1 to 7 reach the VSS port only through the substrate, about 0.7 Mohm, because every rail taps the substrate and Magic takes them as one net. In the ``stack_logic`` bench the loose VSS rails rose to about 0.8 V, and the slices of bits 1 to 7 failed (Y at the end of precharge 0.63 VDD at tt).
     - moderate
     - Fixed by the power straps (F4). The ``tool:`` rows and the own run that tied each loose rail to VSS through 1 ohm are gone, and the stack bench passes in sign-off with no tie.
     - Sign-off's stack bench at tt and ss; ``tests/test_rails.py``.
   * - D15
     - The ``oa21_setup_parallel`` row applies the Liberty setup of C, which is the passing end of the characteriser's bisection with Y at most 0.1 VDD, so the row's figure stood just under its limit by design (0.0996 VDD at ss). A change of numerics between the characteriser and the bench could move it over by less than the bisection's step. Since the setup is judged on X as well (F3), X binds instead: ``oa21_setup_parallel_x`` stands at 0.906 VDD at ss and Y at 0.006 VDD.
     - minor
     - The bench takes the characteriser's load, time step and timing for each grid point, one run a point, so that it repeats the characterised run apart from the supply header. The row's limit is not changed. Its worth is the state: a setup taken with A = 1 and B = 0 lets Y reach 0.12 to 0.2 VDD (second review, case 4).
     - Sign-off rows ``oa21_setup_parallel`` and ``oa21_setup_parallel_x``; ``tests/test_setup_bench.py`` (40 ps short of the setup Y or X passes its level).
   * - D16
     - The first precharge bench found X at 0.90 VDD at the end of the characterised least CLK low width of the AND3 at tt with 174 ps edges and 5 fF on Y. The width (293 ps) had been taken at 108 fF alone. A light load lets Y fall inside the low phase, and Y's fall couples X down through the inverter's gate-drain capacitance before the keeper restores it. Over the five loads of the index the width was 322 ps at 1 fF, 303 ps at 23.4 fF and 293 ps from 39 fF up; at 640.8 ps edges the greatest was at 23.4 fF.
     - serious
     - The least low width is the greatest over every load of the index, about 120 more runs per cell and corner.
     - Rows ``*_precharge_x``, which the bench takes at 1 fF and 108 fF; ``tests/test_second_simulation.py`` (low width at 174 ps and 1 fF).
   * - D17
     - The characteriser took X at the end of the low phase where an isolated rising edge passes 20 % of its swing. With a 174 ps edge the falling edge's tail still holds CLK at 0.09 V as the rising edge starts, so CLK itself passes 20 % 10 ps earlier, and X there was 0.949 VDD where the isolated edge's point gave 0.967 VDD. At 640.8 ps the characterised 732 ps low phase never took CLK below 20 % at all. Found by the second measurement of the cycle bench (ngspice's measure at CLK's own crossing).
     - serious
     - The characteriser and the benches take the crossing of the summed CLK waveform, and a low phase in which CLK never falls below 20 % does not pass. The AND3's widths at tt went from 156, 322 and 732 ps to 156, 332 and 889 ps.
     - ``tests/test_cycle_bench.py`` (figures against ngspice's measures); rows ``*_precharge_x``.
   * - D18
     - Section 5.1 of the plan asks for Y at most 0.05 VDD after the least CLK low width, while section 4 leaves Y's fall out of that width (D9). At the least widths Y is still near 0.9 VDD as the next evaluate starts (1 fF and 108 fF alike, because the width ends as X reaches 0.95 VDD), and at 108 fF Y after a true evaluate is still 0.14 to 0.29 VDD when the next, false, evaluate ends.
     - moderate
     - Open. The rows keep the plan's limits and stand in ``signoff/pending`` with their values. Y's fall is timed by the CLK fall arc into the next stage's setup, which timing analysis checks; a width that waits for Y would grow with the load.
     - Rows ``*_precharge_y`` and ``*_evaluate_false``, pending.
   * - D19
     - The least low width is characterised with every input held high. An input that falls as CLK falls, which the timing contract allows, couples X down through its gate-drain capacitance, so X ends the least low phase lower: 0.948 VDD on the AND3 at tt with every input falling (18.6 ps edges, 1 fF), 0.938 VDD on the OA211 at tt with A, B and D high and C falling, 0.943 VDD on the OA21 at ss with A falling.
     - moderate
     - Open. The width is to be taken in the row that ends lowest, which the precharge bench finds; picking that row by bisection adds about 100 to 160 runs per cell and corner to a characterisation that is already over its budget.
     - Rows ``*_precharge_x``, pending where missed.
   * - D20
     - The monotonicity row takes any fall of Y below its running peak while CLK is high. As a slice evaluates true, X falls fast and pulls Y below ground through the inverter's gate-drain capacitance before the PMOS lifts it, by up to 0.12 V on the OA21 with 18.6 ps edges. In the sign-off run of this change the row reads 0.065 to 0.104 VDD, while no Y falls by more than 0.031 VDD once it has passed VDD/2.
     - moderate
     - Open. The limit and the figure are the specification's; the bench also reports the fall after VDD/2 (``y_fall_risen_vdd``), which no row judges.
     - Rows ``*_monotonic_y``, pending with both figures.
   * - D21
     - A cascade with the second slice's other inputs all high makes the OA21's second slice true whatever its driven input does (B = C = 1 with A driven), and its X fell to 0 in the first run of the bench.
     - moderate
     - The second slice's other inputs take the highest states in which the driven input alone decides Y (for the OA21, B = 0 and C = 1 with A driven, A = B = 1 with C driven).
     - ``tests/test_patterns.py`` (deciding states) and ``tests/test_cycle_bench.py`` (cascade deck).
   * - D22
     - With the output inverter removed, X and Y are one net, so the extraction has no net ``x``. A bench that probes ``x`` by name then stops with an error, which sign-off counts as no catch of the planted fault.
     - moderate
     - The benches take X as the drain of the precharge device ``MPRE`` in the slice's CDL, which the netlist writer made, and probe the Y port where that drain is Y.
     - ``tests/test_cycle_bench.py`` (nets of a CDL without an inverter); sign-off ``faults`` (``inverter_removed``).
   * - D23
     - With the internal precharge of ``n1`` removed from the OA211's record, the layout left ``n1`` in two pieces: the folded column has ``n1`` on two strips, and only the precharge device's jumper joined them. The extraction then gave C's drain a net of its own, and the droop bench stopped with no device joining ``n1`` to X.
     - moderate
     - ``droopguard.domino`` joins the strips of ``n1`` on the same track where the cell has no ``n1`` precharge. The layouts of the committed cells do not change (compared shape by shape in KLayout). The patched OA211 passed ``signoff run --only drc,lvs`` in a copy of the project.
     - Sign-off ``faults`` (``oa211_precharge_removed``); that copy's DRC and LVS run.
   * - D24
     - The droop row takes VDD less the least X in the evaluate, so it holds the precharge shortfall at the least low width (D19) as well as the charge sharing. The worst slice of the AND3 at tt (0.052 VDD) never falls below its level as CLK rises; its figure is all shortfall.
     - minor
     - Kept: the specification bounds X in the evaluate, and a droop taken from X's start would pass a slice whose X never reached VDD. The bench and ``reports/droop.rst`` give the fall below the start beside it.
     - Rows ``*_droop``; ``reports/droop.rst``.
   * - D25
     - At 108 fF on Y, Y is still high from the true evaluate as CLK rises, and its fall couples X down through the inverter's gate-drain capacitance before the keeper is on: X falls below its start by up to 0.053 VDD in the set timing of the droop bench (OA21, ss), as much in rows that join only the precharged ``n1`` as in those that also join ``n2``.
     - moderate
     - Open, with D18: the row is met with 0.046 VDD to spare at worst, but the loss adds to the charge sharing of a cell with an exposed node and grows with the load on Y.
     - Rows ``*_droop`` at 108 fF; the bench prints every slice.
   * - D26
     - The droop formula and the charge balance stand far from the bench in these cells. The formula gives 0.18 to 0.25 VDD for the rows that join ``n2``, where the bench's fall of X below its start is no larger than in the rows that join only the precharged ``n1``, and the balance gives a rise of X in the late timing. In the late timing CLK and the rising inputs lift the precharged ``n1`` above VDD (F1) before it shares with ``n2``, and the balance leaves out the channel charge of a device that turns on.
     - minor
     - Reported, not gated, as the specification asks. ``reports/droop.rst`` says how each term is taken; ``tests/test_droop_bench.py`` checks both against hand calculations on a netlist written for the test.
     - ``reports/droop.rst``; ``tests/test_droop_bench.py``.
   * - D27
     - In OpenSTA, with kit flops launching on the falling clock, the AND3 into the OA21 into the OA211 on one CLK and kit latches capturing the Ys, the combinational CLK to Y arc made every Y a clock net. At ss a 1.0 ns high phase broke the AND3's least high width (1.38 ns) with no report, and 0.5 pF on a Y was not listed by the capacitance check. Y had no ``max_capacitance`` and the library no ``default_max_transition``, so a load past 108 fF was extrapolated silently.
     - serious
     - The CLK arcs are edge arcs (D10). Y has a ``max_capacitance`` of 108 fF, each data input a ``max_transition`` of 640.8 ps, and the library takes the kit's ``default_*`` attributes of the same corner. Sign-off's ``liberty``, ``arcs`` and ``logic`` checks pass the edge form.
     - ``tests/test_sta_pipeline.py``: the 1.0 ns high phase reports the AND3's high width, 1.6 ns reports none, 109 fF on the AND3's Y is listed and 100 fF is not; the test fails on the Liberty written before this change.
   * - D28
     - The AND3's ``hold_falling`` on A lets A fall up to 0.348 ns before CLK falls, but the model drove Y unknown when A fell 0.3 ns before CLK fell. Its ``$setup`` and ``$hold`` were written as 0 where Liberty is negative, so they could never fire.
     - moderate
     - Each data input has one ``$nochange(posedge CLK, negedge P, setup, hold)`` with Liberty's signed limits. A ``$setuphold`` binds both limits to one CLK edge, and sign-off reads its second limit as a check on that edge (a hold of A to CLK rising, which Liberty does not have), so it was not used. Icarus and Verilator run no timing checks, so the model's body follows the same window: a fall inside the setup takes the evaluate back, a later one holds Y, and Y becomes unknown if CLK is still high when the hold has run out. ``$nochange`` is stricter than the body where another input keeps the function true.
     - ``tests/test_verilog.py`` (the three falls of this case and falls 5 ps either side of each setup and hold, on every pin of the test library and of the three committed models, under Icarus with path delays); one listed miss: a fall after CLK falls inside a positive hold is seen only by ``$nochange``.
   * - D29
     - Two weaknesses found by planting small bugs in copies of the project, which every test passed. The OA21 setup bench with its side inputs at 0.9 VDD lowered the Y peak at the Liberty setup from 0.078 to 0.046 VDD at tt, because the tests bounded that peak from above only. The characteriser with the sign of the input sources' leakage terms flipped wrote a leakage of -63.6 pW for the AND3 at tt, which sign-off failed only on ``rebuilt``.
     - moderate
     - The setup bench's deck is checked for side inputs on a source at the supply, and its run at the Liberty setup must leave the binding level within 0.05 VDD of its bound. The characteriser stops on a leakage that is not a power drawn, and the Liberty writer refuses it in a record.
     - ``tests/test_setup_bench.py``; ``tests/test_characterise.py`` (negative, zero and NaN leakage, and every leakage of the committed Liberty above zero); ``tests/test_liberty.py``.
   * - D30
     - The upset bench first struck an internal node only in the rows that join it to X. On the extracted AND3, ``n1`` struck with every input low, cut from X, is pulled below ground until A, whose gate is at 0 V, conducts, and X discharges. At tt the bench now gives 14.16 fC for it, and at ss 12.2 fC for ``n1`` of the AND3 in that row, 13.5 fC for the OA21 and 15.8 fC for the OA211, and 34.5 fC for ``n2`` of the AND3 cut from both neighbours.
     - moderate
     - X and every internal node are struck in one false row for each set of nodes that the node is joined to, where the foot does not ground it. The softest node of each cell is still X with every input low.
     - ``tests/test_upset.py`` (the AND3's strikes and the groups of a node in a row); rows ``*_critical_charge``.
   * - D31
     - A node struck while cut from X and joined to X later by a rising input: ``n1`` of the AND3 struck with every input low at tt, then A and B rising 0.6 ns later with C low. ``n1`` and ``n2`` are left below ground when they join X.
     - minor
     - Not a fault. Up to 10 fC Y stays below 0.1 VDD and X ends above 0.9 VDD; at 20 fC the slice flips before A rises, as the strike of ``n1`` in that row does alone. The case is not part of the bench.
     - ``tests/test_upset.py`` (node struck then joined to X later).
   * - D32
     - The upset bench at a 10 ps largest step gave the kit inverter's and Y's critical charges up to 3 % above a run at 2 ps on the AND3 at tt, while X was unchanged (7.32 fC). The hand estimate in the form C_X (VDD - V_M) plus I_keep over the fall time constant gave 4.44 fC for the same X, 0.61 of the simulation, too loose to see a pulse of twice or half the charge.
     - minor
     - The bench runs at a 5 ps step, within 1.1 % of 2 ps on every strike of that run (runs of ``droopguard.upset.run`` at 10, 5 and 2 ps). The estimate now takes the least charge that has taken C_X (VDD - V_M) off X net of I_keep by some time after the strike, given the share of the pulse delivered by then: 0.89 to 1.20 of the simulation over the three cells, both corners and both pulses.
     - ``tests/test_upset.py`` (the hand estimate worked out, and X of the AND3 at tt within a factor of 1.33 of it at both pulses); ``reports/upset.rst``.
   * - D33
     - The kit reference of the upset bench is ``sg13g2_inv_1`` from the kit's schematic netlist, which has no wiring, while the slices are extracted with R and C. Wiring would raise the kit output's critical charge, so the ratios of the slices to it read high.
     - minor
     - Open. The kit cells are to be extracted by ``signoff extract`` and measured by the same benches for the datasheets (``plan:view:datasheet``); ``reports/upset.rst`` states how the reference is taken.
     - ``reports/upset.rst``.
   * - D34
     - In a trial made before the straps, placed in an OpenROAD block beside kit flops under the kit's block grid (Metal1 followpins, TopMetal1 and TopMetal2 stripes), the stack with its rails as Metal1 pins was left unpowered: OpenROAD's power check gave ``PSM-0069 Check connectivity failed on VDD`` (and VSS) with 351 unconnected Metal1 shapes, and the flow failed only at its final report, because the platform's grid script leaves ``check_power_grid`` out.
     - serious
     - Fixed by the power straps (F4). The test block's grid (``block/pdn.tcl``) adds Metal5 stripes over the stack joined to its Metal4 pins and to TopMetal1, one via stack at each crossing, and ``make block`` runs ``check_power_grid`` on both nets after the flow.
     - ``make block`` (section 1.5 of the README); not part of CI.
   * - D35
     - In the same trial, straps placed over the stack by the block's grid tool needed the stack's inner geometry: the tool put a via stack on every rectangle of a supply pin, the 0.30 um ring strips and the split rectangles of the end slices included, which broke Metal2, Metal3, Metal5 and TopVia1 spacing against the slices' risers and the clock spines (86 markers in the kit's DRC deck).
     - serious
     - Fixed. The stack's LEF gives its supply pins on the Metal4 straps alone and obstructs Metal1 to Metal3 and their cuts as drawn, so the grid tool reaches the stack only on Metal4.
     - ``make block``, whose final GDS has no DRC marker inside the stack (section 1.5 of the README); ``tests/test_lef.py``.
   * - D36
     - The stack's data pins sit on 0.48 um Metal2 tracks, while the ORFS platform of the kit sets its Metal2 tracks 0.42 um apart (the kit's technology LEF gives 0.48 um), so OpenROAD aligns none of the 72 pins to its track grid (``MPL-0002``).
     - minor
     - Kept. The router reached every pin from above with no violation in the test block. The options and their cost are the pin-grid study of the README (section 1.4).
     - ``make block``.
   * - D37
     - The issue that asked for the compact slice read sign-off's ``wiring_fF`` (8.5 to 10.3 fF) as the wiring of X. That figure is the wiring of the whole cell; X's own share, the extracted wiring capacitors with one terminal on ``x``, was 2.37 to 2.72 fF in the sign-off run of 66b0f9d.
     - minor
     - The README gives both, before and after the compact slice, read with ``droopguard.wiring`` from the netlists that sign-off extracted.
     - ``tests/test_wiring.py`` (a netlist whose capacitances are worked out in its comments, a net that is not there, a garbled capacitor).
   * - D38
     - A foot narrower or wider than the pull-down devices cannot share their diffusion. The generated devices centre their contact rows on their own width, and Magic's contact coverage does not line two widths up (a probe of the generator gave two contacts for 3.0 um at 16.7 % coverage and one for 0.5 um at 100 %), so the shared strip would hold overlapping contacts of two sizes (Cnt.a, Cnt.b).
     - moderate
     - The placer puts such a foot in a column of its own, hung from the strip of its drain net and joined to it on Metal1, and a column of several devices holds one width. The cost is one more diffusion strip on the foot's drain net.
     - ``tests/test_slice.py`` (chains with the foot at 1.5 um); the points of ``reports/points.rst`` whose foot and pull-down widths differ.
   * - D39
     - Columns of different widths in one stack. One end slice closes every column of a stack, so the stack's columns must share a width, while the placer gives each cell its own least width.
     - minor
     - Open. The build fails with the widths named when the columns of a stack differ; at the table's sizes the three central cells are 13 tracks wide. End slices for more widths are not built.
     - ``tests/test_slice.py`` (an end slice of unequal columns fails).
   * - D40
     - The OA211's second column, with D's riser beside it, reaches further right than the PMOS row's Y riser, so the inverter NMOS stands right of the riser and its drain meets Y on the output track. X's bar above the network is then longer, and the OA211's X wiring rose from 2.72 to 2.94 fF with the compact slice while the AND3's fell.
     - minor
     - Kept. The slice stays at 13 tracks; moving the inverter NMOS under the riser would widen the PMOS row instead.
     - The X wiring table of the README (section 1.1).
   * - D41
     - A and B of the OA21, falling at their hold inside the high phase, drooped X by 0.131 VDD at tt and 0.143 at ss.
     - serious
     - The hold keeps X of false rows at or above 0.9 VDD.
     - Rows ``*_droop_hold``.
   * - D42
     - Between and below the hold index points timing analysis read the OA21's hold far inside the high phase; A and B falling there drooped X by 0.159 VDD at ss.
     - serious
     - Hold tables on a 6-point index from 6 ps, each entry clear of its neighbours' false-row bounds, searched at 0.91 VDD.
     - Rows ``*_droop_hold`` with their hold decks; fault ``oa21_hold_coarse_index``.
