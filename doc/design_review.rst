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
     - Upset row at tt and ss (``droopguard:spec:and3_critical_charge``) and the keeper rows.
   * - L1
     - With a 0.20/0.13 keeper and the full stack on, X settles at 0.23 VDD at sf, 125 C and 1.08 V, above 0.2 VDD, at a corner that the library corners never run.
     - serious
     - The keeper bench also runs ``mos_sf`` and ``mos_fs`` at 125 C and -40 C and 1.08 V and reports the worst; the keeper starts at 0.20/0.18.
     - Keeper rows (``droopguard:spec:and3_keeper_ratio``, ``droopguard:spec:and3_keeper_settle``).
   * - B3
     - Dense grids, every upset state at two pulse widths and both corners, benches run twice, and faults that remake every cell came to about 1,060 core minutes.
     - serious
     - A Make prerequisite per cell record, so a change to one record remakes that cell alone; fault builds that remake only the patched cell; 5 by 5 delay and 3 by 3 constraint grids with 8 bisection steps; invariant tests at tt only.
     - The per-cell records are in the Makefile now. CI prints its own wall time (``.ci/run``).
   * - O3
     - CLK to Y of the OA21 is 7 % slower with one branch of the parallel group on than with all inputs high, beyond the 5 % that sign-off allows.
     - moderate
     - Every arc is characterised in its slowest side state.
     - Sign-off ``arcs`` and a test of the side-state picker (``plan:view:liberty``).
   * - O4
     - A pSD band at a fixed y either covers the NMOS gates (pSD.j) or the ntap ring's sides (pSD.d1, and the well tie is lost).
     - moderate
     - pSD is a ring over the ptap ring, reaching the slice edges, and a rectangle 0.03 um inside the ntap ring, both placed from the ring edges by the template.
     - Sign-off ``drc`` and ``lvs`` on ``dg_and3_1`` and ``dg_end``; on the stack once it is built (``plan:cell:dg_stack8``).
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
     - ``tests/test_slice.py`` builds ``dg_and3_1`` without its keeper and without its ``n1`` precharge; sign-off ``faults`` once the entries exist (``plan:fault:*``).
   * - L5
     - The least X-to-Y spacing was found between two P+ diffusions that cannot upset the gate, while the real pair (N+ of X against P+ of Y) lies 1.5 to 2 um apart.
     - moderate
     - Diffusions are tagged with polarity and vulnerable state; the study reports X N+ to Y P+ in a slice and X N+ to X N+ across the VSS edge.
     - Spacing study with a test layout of known spacings (``plan:study:spacing``).
   * - B5
     - Resistance extraction on a cell with no devices can fail, and a spine skew row with an ideal source measures about 0.2 ps.
     - moderate
     - ``parasitics = "c"`` on the end slice and the spacer; the skew row waits for the clock driver slice.
     - Sign-off ``pex`` on ``dg_end`` passes; ``plan:bench:spine_skew``.
