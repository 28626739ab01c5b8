Design review
=============

The plan of Mysbend was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through the plan and reported only faults that they could show. A second
reading of the plan and the specification added three cases (R1 to R3 below). The table keeps each
finding with its failing case, its severity, the fix or the reason for none, and the test or run
that covers it now. A run named here is a bench of ``signoff/mysbend.toml``; its figures are in
the table of results in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A base-current term of 15 to 25 mV cancels little curvature, and a larger term moves VREF
       at 27 C with the beta spread of the corners.
     - Serious
     - R_B was first sized for a term of about 45 mV. After finding 11 it is 15.4 kohm, a term of
       about 10 mV, set from the limit of VREF at 27 C at the weakest beta.
     - Benches vref and tc at all five corners, and the crossings ss_res_low and ff_res_high in
       ``doc/crossings.md``.
   * - 2
     - At ss, res low, -40 C, R_U is 0.83 of its typical value, so IREF is 21% high before any
       other error.
     - Serious
     - The every-corner IREF limit is 25%. A PTAT share that flattens IREF is kept out of this
       design.
     - Bench whole at all five corners, and the crossings in ``doc/crossings.md`` (21.2% at
       ss_res_low).
   * - 3
     - A start-up figure taken against the last sample of its own run passes a circuit that
       hangs at 1.10 V.
     - Serious
     - The startup bench runs 220 us, takes its final value from the last 20 us, and reads the run
       length unless that value agrees with its own ``.op`` within 1 mV, drifts less than 0.1%, and
       lies within 2% of 1.200 V. Both band edges are used.
     - Known-answer tests in ``tests/test_settle.py``, bench startup, and the planted fault that
       leaves the start-up kick unconnected.
   * - 4
     - A DC sweep that lands in the zero-current state reads a perfect PSRR and temperature
       coefficient.
     - Serious
     - The tc, psrr, ratio and loop benches print their figures only while VREF lies within
       1.15 V to 1.25 V at every point. The start-up kick acts in DC too, so the zero-current
       state is no operating point.
     - ``tests/test_zero_state.py`` runs the tc, psrr, ratio and loop benches on a copy whose
       VP is clamped to VDD, which holds the IP in its zero-current state, and requires that none
       of them prints a figure. In a run of tc at tt, a nodeset alone did not reach that state,
       even with the kick taken out.
   * - 5
     - M6 carries 2.5 units less the PTAT core current, so its gate moves by tens of mV over
       temperature and a first-stage gain of 100 turns that into 5 mV at VREF.
     - Minor
     - The first stage has long (L = 20 um) input and load devices, for a gain far above 250.
     - Bench tc, and the model's offset bench, which holds the amplifier's inputs and reads its
       offset over temperature (113 uV at 27 C and 235 uV at 125 C at tt, in
       ``make model CORNER=tt``).
   * - 6
     - One beta(T) for both PNPs is 1 to 2 mV off at a 45 mV term.
     - Minor
     - The model fits beta(T) of each device at its own density.
     - Bench model. Q1 and Q2 are biased apart at the branch current, and their fits give beta0
       of 14.5 and 14.1 at tt. The model meets the transistors within 0.13 mV at every
       temperature point at tt, ss and ff (``signoff sim signoff/mysbend.toml model``).
   * - 7
     - PNP beta mismatch was missing from the sigma budget.
     - Minor
     - The mismatch run includes it, because the kit draws beta mismatch for each unit.
     - Row vref_sigma.
   * - 8
     - PSRR at 1 MHz has no margin with a 3 us filter alone.
     - Minor
     - VP is decoupled to VDD, and VREF has its own 3 us filter (100 kohm and 20 pF with the
       10 pF load).
     - Row psrr_1mhz (stretch).
   * - 9
     - A RANGE edge steps VP by about 80 mV through the channel charge of the switched units.
     - Minor
     - VP carries 10 pF or more to VDD, and the switched cascode gates have their own bias
       branch and decoupling.
     - Bench whole, which prints the VREF, VP and IREF disturbance and the IREF settling time of
       each edge.
   * - 10
     - An inverter whose low rail is the cascode bias barely switches at ff, 125 C.
     - Minor
     - Full-swing VDD/VSS inverters drive transmission gates on the switched cascode gates, and
       a PMOS pulls each gate to VDD when its unit is off.
     - Benches ratio and whole at ff, 125 C, and the crossing rows range_ratio_weak_high and
       function_weak_high, which drive RANGE high to VDD - 0.3 V at ff and at the fast crossings.
   * - R1
     - With fast NMOS at -40 C a detector released at one threshold (about 0.62 V) leaves the core
       nearly off, so an adverse amplifier offset can hold VO low.
     - Serious
     - The detector is a 2/20 NMOS against a starved pull-up, so it releases at VO of 0.95 V or
       more at -40 C and 0.75 V or more at 125 C, at least 0.15 V above VEB. The core's own
       difference there is tens of mV, far above the offset.
     - Row startup_offset of the project's own configuration: start-up at ff, -40 C with a
       4-sigma amplifier offset of each sign (2.2 mV at first, 1.6 mV since the third review's
       quieter amplifier).
   * - R2
     - Rows required on the extracted core are measured on the schematic, so a layout error of a
       few tenths of a mV at the amplifier input would go unseen.
     - Serious
     - Every block is drawn, each with a configuration of kind analog of its own, and every row
       of ``signoff/mysbend.toml`` and ``signoff/mysbend_skew.toml`` runs with every block
       extracted in the whole circuit.
     - DRC, LVS and the rows of the five drawn configurations (core, amplifier, start-up,
       converter and the top), and the layout keys of the four blocks in both whole-circuit
       configurations.
   * - R3
     - The range ratio is checked only with identical mirror units, so mismatch can break the 3%
       limit unseen.
     - Serious
     - Each mirror unit is one 120/6 PMOS with a 40/1 cascode, for a ratio sigma budget of 0.8%
       or less.
     - Row range_ratio_mismatch of the project's own configuration, 50 fixed-seed samples.

Second review
-------------

The first cut was run at the kit's skewed sections and at the crossings, and the revised plan was
read again by a reviewer who had no part in it. Findings 11 to 15 are serious, 16 to 18 minor.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - In the kit's combined models the PNP's beta scales by 0.44 at sf and 1.84 at fs, so the
       45 mV base-current term read 91 mV at sf. VREF at 27 C was 1.2400 V at sf and 1.1841 V at
       fs, with 47.7 and 37.9 ppm/C.
     - Serious
     - The sf and fs sections are corners of their own. R_B is cut to 15.4 kohm for a term of
       about 10 mV, R_A/R1 is set to 9.51 and tt is placed about 3 mV low. The three attempts are
       in the design notes.
     - ``signoff/mysbend_skew.toml`` at sf and fs, every row.
   * - 12
     - With the core drawn, a Q2 slip in the core's schematic alone moves no figure, because the
       benches simulate the extraction of the unchanged layout.
     - Serious
     - The Q2 fault opens the unit's emitter in both the schematic and the layout script and
       rebuilds the layout with ``make gds``. The model's block benches take the core from the
       netlist that signoff gives them.
     - Faults q2_emitter_open_vref and q2_emitter_open_model in ``signoff/mysbend.toml``. At tt
       the fault reads VREF 1.1635 V and the model's own VREF 1.1634 V, both below 1.185 V.
   * - 13
     - A bench of the core alone that only drives VO does not use the corner's supply.
     - Serious
     - The core bench feeds TAIL from the supply through a kit PMOS like the amplifier's tail,
       and loads DP and DN with an NMOS mirror.
     - Row core_vref_27c of ``signoff/mysbend_core.toml``.
   * - 14
     - A layout fault whose build runs LVS fails its own build, which counts as no catch.
     - Serious
     - ``make gds`` runs the layout script alone and is the build of the layout fault.
       ``make layout`` calls it first.
     - The layout fault of ``signoff/mysbend_core.toml``, which must fail lvs.
   * - 15
     - With a 10 mV term the zero-TC VO is near 1.25 V, so the first cut's divider of 0.918 would
       put VREF near 1.147 V, below the 1.15 V guard of the DC benches.
     - Serious
     - The divider moves to 0.958 (R7 13.2 kohm, R8 302 kohm). The detector still releases at
       least 0.15 V above VEB.
     - Benches vref and tc at all five corners, and row startup_offset.
   * - 16
     - The sigma budget assumed four input fingers a side, where the first cut needs six.
     - Minor
     - The budget and the layout both have six 20/20 fingers a side.
     - LVS of ``signoff/mysbend_core.toml`` and row vref_sigma.
   * - 17
     - In this kit's 5 V devices sf makes the PMOS slow, so PMOS headroom is worst at sf, 2.7 V,
       -40 C.
     - Minor
     - None needed. The converter's tail keeps 0.29 V there (0.34 V at ss) and the amplifier's
       tail 0.57 V, read as source-drain voltages at the operating point of the whole circuit in a
       scratch deck run by ``signoff sim``, which is not kept in the project.
     - Every row of ``signoff/mysbend_skew.toml`` at sf, the converter loop among them.
   * - 18
     - The plan's beta line first used the process multipliers 0.42 and 1.9 as beta scales.
     - Minor
     - The budget uses their 0.95th power, 0.44 and 1.84.
     - Benches vref and tc at sf and fs.

Third review
------------

The plan of the second curvature term was read by a reviewer who had no part in it, with a
scratch copy of its first cut on the schematic core. Findings 19 to 23 are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - With the curvature cancelled, VEB plus the PTAT terms add up to about the bandgap voltage,
       so the core's zero-TC top falls toward 1.15 V and the 0.958 divider would put VREF near
       1.10 V.
     - Serious
     - The core hangs from the divider's tap. The amplifier drives VO at the top of R7, R_A and
       R_A' start at the tap, and VREF is taken from VO through R_F.
     - Benches vref and tc at all five corners, and row core_vref_27c of
       ``signoff/mysbend_core.toml``.
   * - 20
     - While the kick holds VP low, I3 runs several times its value and lowers the core's balance
       point, which could sit below the detector's release level, so the kick would never end.
     - Serious
     - I3 is switched off while the kick acts: a series NMOS in I3's path is driven by RUN, the
       start-up's inverted kick node. A kicked I3 with the half-unit tail also held VO at 0.35 V
       in a DC state (design notes), which the switch removes as well.
     - Benches startup and startup_offset, and rows kick_hold (ss, -40 C) and kick_hold_skew
       (fs, 125 C), which print the balance with the kick held against the release level.
   * - 21
     - The two R_NL join A and B through E3, so the amplifier's offset and noise reach VREF with
       a gain near 17 rather than 11, and vref_sigma read 10.2 mV with the first cut's amplifier.
     - Serious
     - The first-stage load is 160/10 over nine 8 kohm segments (gm R of 3.4) and the tail is half
       a unit. The pair's area did not need doubling.
     - Row vref_sigma, and the project's rows vref_noise and tc_corrected with the fault
       r_nl_open.
   * - 22
     - At half a unit, Q3's emitter resistance grows with temperature and undoes the term's own
       T ln T.
     - Serious
     - I3 is a whole unit, and R_NL is sized from R_A / (R_NL + 2 VT / I3). The model's
       known-answer test checks the exact form at 10 uA.
     - Rows tc_typical and tc_corrected, supply_current, and ``tests/test_model.py``.
   * - 23
     - A degenerated M6 tops out below what the output-stage load sources at a low VP, so VO can
       latch near VDD.
     - Serious
     - M6 is not degenerated. It stays 80/2, which outsinks the load, and the first stage's
       systematic offset (about 0.64 mV) is absorbed by the divider. A degenerated M6 was tried and
       latched (design notes).
     - Row vo_recovery at tt, ss and ff and vo_recovery_skew at sf and fs, which hold VP at its
       kicked level for 50 us and time VO's return, and row range_ratio_mismatch, in whose 50
       samples the latch of the 7/2 M6 showed.

Fourth review: power-down and wake-up on EN
-------------------------------------------

The plan of the enable input was read against the netlists by a reviewer who had no part in it.
A scratch run of the whole circuit with its nodes forced, made before the review, found the G2
junction (G below). Findings 24 and 25 are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G
     - G2 pulled to VDD in power-down forward-biases the input pair's drain-to-well junction (G2
       is DP), lifts TAIL and turns the other side on. The scratch run drew 30.7 uA at ss.
     - Serious
     - G2 is pulled to VSS by an NMOS on ENB, and VO is pulled to VSS beside it.
     - Row pd_current at tt, ss and ff and at sf and fs.
   * - 24
     - RUN rises within a few tenths of a us of VO passing the release level, while VP, about
       25 pF restored by the converter's amplifier alone, still sits near its kicked level. Output
       units connected at RUN run 1.5 to several times their value.
     - Serious
     - The output units wait for READY, RUN delayed by a starved chain into a 3.2 pF MIM
       capacitor (15 us to 26 us), reset at once when RUN falls. Their cascode switches are slow
       PMOS, each in its own well, so that neither edge spikes IREF. I3 stays on RUN, because a
       later I3 step lifted VREF by up to 9% (design notes).
     - Row iref_overshoot (both ranges, power-up, wake-up and the EN pulses, every corner) with
       the fault no_ready_delay, both open in ``signoff/pending``: the extracted IP misses the row
       by a 20 ns spike as EN falls. The wake_up bench prints VP and V(rtop)/VREF at RUN's edge.
   * - 25
     - A kick node held at VSS in power-down reads as released the moment EN returns, so a short
       EN pulse during a kick would turn on I3 and the output units at the kicked VP.
     - Serious
     - The kick node is held high by a PMOS on EN, and the kicks are cut from VP and G2 by NMOS on
       EN. RUN is NOR(kick, ENB), so it stays low until the detector pulls the kick node down.
     - Row en_pulse, with a 50 ns pulse at the peak of a wake-up kick and pulses of 0.2 us, 2 us
       and 20 us in operation, both ranges, every corner, logging RUN, IREF and I3.
   * - 26
     - Runs outside the project: IREF overshoots on RANGE edges, both outputs far on slow ramps
       with EN high, and VREF after short EN pulses; the documents denied or omitted this.
     - Minor
     - README and datasheet now say so.
     - None.

Review of the drawn blocks
--------------------------

Once every block was drawn, the layout scripts, the drawn cells and their extractions were read for
matching, parasitics and the benches' reach into the blocks. L1 to L6 below are the points found.
None fails a row.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Benches that read a device of the amplifier, start-up or converter by name (the model's
       offset and copy benches, startup_offset, kick_hold, the noise grouping) find nothing once
       the block is extracted, because Magic renumbers the devices.
     - Serious
     - The benches use kit replicas held at the drawn device's terminal voltages, sense currents
       at block ports, and find devices by their nets. The nets that benches probe are labelled
       in the layouts.
     - Rows model_agreement, vref_noise, startup_offset and kick_hold with every block
       extracted, and ``tests/test_model.py``.
   * - L2
     - Planted faults that patch a drawn block's schematic alone move no figure, because signoff
       simulates the extraction of the GDS as built.
     - Serious
     - no_miller and no_kick patch the layout scripts too and rebuild with ``make gds``.
     - Faults of ``signoff/mysbend.toml``.
   * - L3
     - The amplifier's two nine-segment degeneration chains cannot share a centroid in one row;
       their centroids lie 0.21 um apart.
     - Minor
     - None. A gradient of 1% over the 40 um row moves the two chains by about 0.005% against
       each other.
     - Row vref_sigma (mismatch of the drawn amplifier's load through the model's share).
   * - L4
     - The converter's units are 15/6 fingers, in another model bin than the schematic's 120/6
       device, with about 0.2% less current per width.
     - Minor
     - None. The shift is common to every unit, so the range ratio and I3's share of the unit
       do not see it.
     - Rows converter_ratio, range_ratio and function_typical.
   * - L5
     - Magic's resistance extraction changes the core's circuit at its PNP array, so the
       precision ground and emitter wires cannot be extracted with their resistance.
     - Minor
     - Every block keeps capacitance extraction. An estimate, not a run, from the met2 and met3
       sheet resistance (about 0.125 and 0.047 ohm/sq) puts the drops of the core's emitter wires
       below 20 uV and that of its ground bus below 0.3 mV at the core's 15 uA.
     - ``doc/design_notes.md``, section "Every block drawn".
   * - L6
     - The routing channel and the white space round the start-up take about 39% of the IP's
       area (before the enable input).
     - Minor
     - None. The enable input grew the amplifier, the start-up and the converter in height within
       the same floor plan, 478.4 um by 338.7 um.
     - Row mysbend.area_um2 of ``signoff/mysbend_top.toml``.
