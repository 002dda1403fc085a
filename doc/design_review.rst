Design review
=============

The plan was reviewed before any design work (the design review of the plan) and
again by a second reading of the plan and the specification. Each case below names
the run that covers it. A case marked pending is on ``signoff/pending`` or waits
for a bench that is not built yet. Figures come from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Release from vdd in 0.2 C_h steps makes a trapezoid weighting function
     - serious
     - C_h set to a replica level, then stepped about 50 mV a period (C_sr/C_h 0.055, see the note on release steps)
     - release bench (1.8 to 99 kOhm over periods 2 to 6, tt); weighting bench (rise 2.0 periods, fall 6.3, tt); enc at every corner (pending)
   * - 2
     - Transmission gates have a dead band at ss_cold
     - serious
     - NMOS switches at 0.35 V or lower; bootstrapped switches on mid-rail nodes of the integrator
     - switch_ron_int bench (tt, ss_cold, ff_hot) and switch_ron bench (tt); inl_cal at ss_cold (0.49 %, clean-clone sign-off run of 89cc7a7)
   * - 3
     - Shorting Cf puts the OTA input common mode at 0.52 V
     - serious
     - IRST puts Cf's input plates at v_icm and its output plates at v_cm
     - function and pm_ota (met at the five corners in hand runs; function at tt and pm_ota at tt with ten samples in sign-off)
   * - 4
     - Filtered v_rst needs 20 us to settle
     - serious
     - Bypass switches across both reference filters, from rst_n to the hold period before the third crossing, and across the amplifier's bias filters, to the hold period before the second
     - startup bench, settled values from the ramped run's last crossings (1.12 us at tt, 3.28 us at ss_hot, not levelled out at ss_cold, signoff sim; pending)
   * - 5
     - 18 pC drops inp below 0 V in science mode
     - serious
     - Push branch in science mode about 6 times the mirror, with no fixed sink against it
     - inl_sci prints the lowest inp: -3.4 mV at ss_cold and +3.1 to +14.6 mV at the other corners (signoff sim, three drawn blocks extracted), not met at ss_cold (pending, see the note on science overload)
   * - 6
     - out_sci sampled on the edge that starts RST
     - serious
     - The bench's SAR model samples out_sci in the middle of period 15
     - inl_sci, baseline_sci
   * - 7
     - Zero-delay cell models show no non-overlap gap
     - serious
     - Channel benches simulate the sequencer as the kit's standard-cell SPICE
     - function prints gap_ns (0.97 ns at tt, 0.69 ns at ff_cold); seq_bench with the flow's delays pending
   * - 8
     - Noise budget left out folding devices, followers and v_ls
     - serious
     - Budget at ss_hot; v_ls filtered like v_rst; C1 8 pF (revision); .noise at buf minus v_refi
     - enc bench at every corner: 3629 e- at tt in the first build, 2435 e- at tt after the amplifier revision (hand run), over the limit (pending, see the note on ENC)
   * - 9
     - CI time of about 500 crossings never measured
     - serious
     - One crossing measured (about 55 s at tt in the first build, about 2.2 minutes under a full CI load after the revision); sweeps sized from it; the whole CI run took 31 to 38 minutes on 8 cores, then 85 minutes with the corner rows and the drawn blocks (pending)
     - README, CI time
   * - 10
     - Closed-loop time constant formula dropped terms
     - minor
     - Loss is linear and a gain term of the model
     - function; model pending
   * - 11
     - Integrator cannot settle to 0.1 % in half a period
     - minor
     - Settling kept linear and carried by the model
     - function; model pending
   * - 12
     - Mode pin acting at once strands charge
     - minor
     - Sequencer latches mode in period 0; science capacitor parked in calibration
     - seq_bench (mode run); the mode-change channel run (make mode-change): the calibration baseline is back within 1 % only in the fourth crossing after science at tt (pending, see the note on the mode change)
   * - 13
     - Mode switch sized for 72 pF
     - minor
     - Sized for 17 Ohm against the 18.6 pF series capacitance (160 um)
     - pm_csa_sci
   * - 14
     - 60 dB of gain leaves 0.27 % INL
     - minor
     - 70 dB with a regulated output cascode (see the note on gain)
     - inl_cal at every corner (0.13 to 0.49 %, clean-clone sign-off run of 89cc7a7)
   * - 15
     - Science reset switch saturates at ss_cold
     - minor
     - 40 um science switch, sized by its saturation current; in science mode the output cascode carries current and the push branch's sink pulls 0.3 mA in RST alone, so the reset settles within RST
     - baseline_sci at every corner, after charges of 30 % and 60 % and against a run with no charge (note on the science reset)
   * - 16
     - CSA margin at 2 to 6 kOhm and OTA in IRST unmeasured
     - minor
     - pm benches sweep the release switch from hard reset to open; pm_ota reports each loop state
     - pm_csa_cal, pm_csa_sci, pm_ota
   * - 17
     - Cs input plates to one reference move the OTA input common mode
     - minor
     - The input plates of the two Cs are shorted together in PHI2
     - function

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up measured against the end of a short run
     - serious
     - Settled values come from a second run from the operating point with the supply steady; rst_n rises at 90 % of the supply
     - startup bench
   * - 2
     - No rule lines period 0 up with the crossing
     - serious
     - Period 0 starts on the third rising clock edge at least 1 ns after rst_n rises, and the ``frame`` output marks it
     - seq_bench checks the rule; channel benches time the charge from it
   * - 3
     - Science capacitor cannot be parked at v_rst
     - serious
     - Output plate stays on the output; in calibration a small NMOS ties the input plate to the output
     - pm_csa_cal (the parked plate loads the loop); mode-change run, science within 0.7 % at tt and -1.08 % at ss_cold after 18 pC (note on the mode change)
   * - 4
     - Release ends near 10 kOhm, so the rise lasts one period
     - serious
     - Start at the replica level without the extra 0.1 V and take 50 mV steps
     - release bench; the weighting bench checks the shape
   * - 5
     - IRST leaves the OTA driving against the v_cm switches
     - serious
     - Cf's output plates are cut off from the OTA outputs during IRST and tied to v_cm
     - int_block with 2 mV of offset (-3.4 mV left after reset, tt); pm_ota measures the real loop states

Changes since the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Reason
     - Covered by
   * - Regulated output cascode in the charge amplifier
     - Fold sinks at 0.2 V give 45 to 53 dB
     - open-loop gain run; inl_cal
   * - 29 pF switched onto the output in science mode
     - The push branch raises the science crossover to 73 MHz
     - pm_csa_sci over corners
   * - Science mode opens 4 of the tail's 29 fingers; the push branch's sink draws in RST alone
     - Its fixed 0.2 mA left the output cascode idle, slowed the science reset and took science mode to 3.13 mW (notes on the science reset and on science-mode power)
     - power in both modes; baseline_sci
   * - C_h waits at vdd through hold-off
     - The replica cannot charge C_h up within RST
     - release bench
   * - The integrator's outputs are the OTA's outputs
     - Case 5 of the second review cuts Cf off, not the outputs
     - int_block, function
   * - CMFB reset in IRST and a fixed pull-down on each OTA output
     - The OTA's common mode had a second stable state at ss_cold
     - function at the five corners, pm_ota
   * - v_icm and v_cm as fractions of the supply; v_rst on rppd at 50 uA
     - Currents in rhigh moved the references 25 % with the resistor corner and settled too slowly
     - startup, function at ss_cold, baseline_sci
   * - The bias block draws about 140 uA, not 70 uA
     - Faster reference settling after the bypass
     - power (2.71 mW at tt in calibration mode, first build)

Review of the revision
----------------------

The revised plan (its second review round) raised five more cases. Figures are
schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The share formula reads long, so the planned release levels give about 3.2 periods of rise
     - serious
     - C_sr resets each period to a second replica level, so the steps shrink as the resistance grows; the levels were set against measured rises (see the note on release steps)
     - release_rise bench (3.44 to 3.71 periods over the five corners); enc bench at every corner prints the rise and fails under 3 periods
   * - 19
     - ENC budget held at tt only
     - serious
     - Amplifier at 1.49 mA with filtered bias gates and a quieter regulation amplifier; C1 of 8 pF; the budget is not met (see the notes on ENC and amplifier noise)
     - enc at every corner printing each term (2435 e- at tt and 3420 e- at ss_hot in hand runs before the bias and integrator revision; in the sign-off run the bench refused the weighting function, pending)
   * - 20
     - A larger amplifier breaks the power limit
     - serious
     - The power bench prints each block's current; amplifier 1.49 mA
     - power at tt in both modes (figures in the README); csa_noise bench with the table of device contributions in the note on ENC
   * - 21
     - Coarse ENC delays read the rise long
     - serious
     - Delays 0.75 period apart over periods 2 to 7, and the bench checks the rise itself
     - enc at every corner
   * - 22
     - Bootstrap bottom plates kick v_refi at every PHI1
     - serious
     - Bottom plates charged from the replica v_boot, the v_refi plate of Cs precharged from a second replica v_pre, 10.6 pF on v_refi (see the note on sampled references)
     - ref_sample bench at every corner, printing the end-of-PHI1 errors on buf and v_refi and their change between an empty and a full-scale crossing

Third review round
------------------

The third round reviewed the plan after the core was drawn, when the clean-clone
sign-off run took 100 minutes, every ss_hot channel deck stopped and the ENC
bench gave no figure. Figures are from the clean-clone sign-off run of this
revision unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The amplifier's noise at ss_hot leaves no room in the ENC budget
     - serious
     - Not done in this revision: the wider pair and the current it needs are open. The ENC bench now prints every term at every corner, the OTA's sampled noise among them (see the note on ENC)
     - enc at every corner printing each term (ENC_ROW); power at tt (POWER_ROW)
   * - 24
     - The six whole-period outputs would reach their switches through the bridge's ideal delay
     - serious
     - ``phase_driver`` holds the last flop of every output, clocked by ``clk``; the co-simulated core's D pins move a flop's clock-to-output delay after the edge, half a period before the driver takes them
     - function at tt and ss_cold with the whole sequencer and with the core co-simulated (hand runs): every edge of crossing 3 within 39 ps, every gap within 38 ps, out_fs_v within 0.061 % at tt and 0.012 % at ss_cold (the sequencer's document)
   * - 25
     - The co-simulated core draws no supply current
     - serious
     - The power bench runs the whole sequencer as transistors
     - power at tt (POWER_ROW), the sequencer at 53 uA
   * - 26
     - A 40 fC impulse changes the release switch's conductance
     - serious
     - The impulses stay at 4 fC; empty crossings at the start, knee and end of the weighting run give a baseline interpolated under each impulse
     - enc at every corner; tests/test_weighting.py with a known drift, twice it, its opposite sign and none
   * - 27
     - The co-simulated core and the merged netlists make a crossing about two times cheaper, not 2.5
     - serious
     - Budget of 45 minutes on 8 cores; the function deck reads the calibration baseline too, baseline_cal.sp is gone, and the start-up bench runs the co-simulated core with a copy of the bias block for v_rst's final level
     - the clean-clone CI time in README (CI_ROW) and the bench table in the note on channel speed
