Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
requirements and the plan. Each finding below is a case that failed in the plan as
first written. The fix is now part of the design, and the last column names the bench
or test that shows it. A bench named there but not yet passing is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A class-A half with a small fixed loss settles at I0/I_loss times its input, which puts
       each half at tens of microamps at the 1 uA tone and makes the filter draw 4 uA at rest.
     - high
     - Every integrator half has a unit loss, and the damping is formed in the differential
       input, so a half idles at I_B and carries only its own signal.
     - ``filt_biquad`` (state halves at 1 uA, Q-min and 100 pA, Q-max), ``idle`` (total
       current only; the current of each block is printed by the block benches)
   * - R2
     - The zero current used as a loss lowers the bandpass biquad's Q to 4.5 and Q = I0/IQ
       does not hold.
     - medium
     - All four biquads share one pole pair and the zero is added at the bandpass output as
       x1 + (IZ/I0) x2.
     - ``filt_biquad`` (Q at IQ = I0/8 and I0), ``filt_ac`` (Q of each biquad), ``ring_qmax``
   * - R3
     - With beta = 1/2 the Q law compresses 40 dB of input into 23.5 dB of output, a ratio
       of 1.7.
     - high
     - beta = 1 (two diodes in series on each side of the I-to-V stage) and K = 4 at the
       1 uA tone.
     - ``agc_law``, ``compression``, ``channel``, ``agc_step``
   * - R4
     - The channel's own output noise at Q-max rectifies to more than the threshold, so a
       real channel would idle near Q = 4.
     - high
     - The threshold current is set above the rectified output noise at Q-max.
     - ``noise_qmax`` prints the input-referred noise; the idle-Q calculation with that noise
       belongs to the model, which is not built yet
   * - R5
     - An EN low pulse between clock edges, or EN toggled with the clock stopped, restarts
       the analog part with no clamp and no mute.
     - high
     - EN, RST_N and VDDA_OK clear the sequencer asynchronously; only the release is
       synchronised and counted.
     - ``logic`` (Icarus cases for both)
   * - R6
     - A VDDA ramp with EN held high gets no clamp, so the envelope starts anywhere.
     - high
     - The bias core gives VDDA_OK once the reference runs, read through a VDDD inverter,
       and VDDA_OK joins the asynchronous clear.
     - ``wake_supply`` (settling and the time VDDA_OK rises), ``startup``, ``logic``; CLAMP,
       MUTE and READY during a supply ramp are shown only in the Icarus cases
   * - R7
     - At ss_cold the Q-max ring-down takes 2.9 ms per time constant, so a 256-period count
       releases MUTE near the ring's peak.
     - medium
     - The count is 1024 periods (31 ms), an RTL parameter.
     - The count is checked in ``logic`` and ``seq_cosim``; ``channel`` does not yet print the
       ring at release
   * - R8
     - The clamp switch's off-current at ff_hot is comparable to the envelope lowpass's
       charging current, so the 1 uA tone would not reach Q-min.
     - medium
     - C_env of at least 20 pF and a clamp whose ff_hot leakage is shown against the
       charging current.
     - ``agc_clamp``
   * - R9
     - The centre-frequency budget added random terms linearly and left out the reference
       mirror and the gate capacitance of the state nodes.
     - medium
     - Random terms by root-sum-square, gate capacitance limited to 5% of C, typical target
       1060 Hz.
     - ``ac_qmax`` at every corner and over 16 mismatch samples
   * - R10
     - A clocked whole-channel run of 57 ms would alone take 30 to 44 minutes.
     - medium
     - Analog-only benches have no clock; the channel bench stops its clock once READY is
       high.
     - The README's table of deck times from the CI run
   * - R11
     - A bias line settles no faster than its slaves' own C_gate nVT/I, and the bias-core
       budget missed two reference branches.
     - medium
     - Every slave is sized for at most 100 us and the bias core's budget is 0.4 uA.
     - ``bias_wake``, ``wake_enable``, ``wake_supply``, ``idle``

A second reading of the plan raised four more cases. Each was run on the shortest bench
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - S1
     - The mirror and splitter nodes of each integrator idle at a few nanoamps, so their
       capacitance adds a phase lag that eats the 0.125 damping at Q = 8. Together with the
       loss-cancellation mismatch it can make the damping negative.
     - high
     - Fixed in one biquad. The loss-cancelling copy is gone, and 16 mismatch samples of one
       biquad give Q-max from 6.4 to 7.6 with no growing ring, and the channel rings down at
       rest at tt since its biquad outputs were cascoded. The channel rows are not yet measured
       over mismatch. Open, and listed.
     - ``filt_qmax`` over 16 samples (``filter_q_max_mismatch``), ``ring_qmax``
   * - S2
     - Sound present during wake-up meets a clamped Q-max filter, and the overload bursts out
       when MUTE is released.
     - high
     - Partly fixed. While CLAMP is high every state is held at balance, and while MUTE is
       high the input splitter dumps both outputs. The burst after release is measured against
       the settled peak with a margin of 6 dB, and is not yet met. Open, and listed.
     - ``wake_burst`` with a 10 nA and a 1 uA tone present from before EN
   * - S3
     - For quiet tones the Q law gives an AGC loop gain near 10, so the loop is close to
       instability, and a step that ends at 1 uA cannot show it.
     - high
     - The envelope time constant is 94 to 97 ms at the three corners. Steps
       from 0.4 nA to 4 nA and from 1 nA to 10 nA, each from a settled envelope, overshot by
       less than 0.2% at tt with the first-cut filter. With the rebuilt filter the steps are
       not yet measured from a settled channel. Open, and listed.
     - ``agc_step`` (two steps), ``agc_env``
   * - S4
     - No row measured Q-max, so a filter with the wrong Q, or one that oscillates in
       silence, passed every row.
     - medium
     - Fixed. Rows of the project's own hold Q-max of one biquad and of the whole clamped
       channel between 6 and 10 at every corner, from a ring whose growth fails the row.
     - ``filt_biquad`` (``filter_q_max``), ``ring_qmax`` (``channel_q_max``)

The first transistor cut was then read, re-run bench by bench at single corners and run
whole in a clean clone, and the revised plan was read by hand calculation (F13 to F17).
Each case below failed in the first cut or in the revised plan as first written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The integrator cancelled its unit loss with a 57/60 copy of its own pair, so its damping
       was the residue of two near-equal currents. Eight mismatch samples gave Q-max from 3.4
       to 57, and one of them rang and grew.
     - high
     - Integrators that are lossless by construction. Each state half loses only IQ/2, so
       the damping is one ratio of mirror currents and nothing proportional to a state is
       cancelled. One biquad holds Q-max 6.4 to 7.6 over 16 mismatch samples. In the channel
       each biquad's output copy also needs a cascode, because the next biquad's input pin
       swings and fed back into its state gate (``doc/notes/interstage-feedback.md``). Open:
       the channel's operating point does not settle within a bench's time.
     - ``filt_qmax`` over 16 samples (``filter_q_max_mismatch``), ``ring_qmax``
       (``channel_q_max``), ``ac_qmax`` (``biquad_q_spread``)
   * - F2
     - At ff_hot the lv nMOS mirror diodes of the signal path sat at 2 to 10 mV and copied
       three times their input, so every state latched.
     - high
     - No lv nMOS diode carries nanoamps. Bias lines are sunk by the bias core and end in
       pMOS diodes of the 2/32 class in each consumer. Open: the integrator and splitter
       stacks still collapse at ff_hot, and some AGC input diodes are lv nMOS.
     - ``headroom`` and ``agc_headroom`` at every corner, ``filt_biquad``, ``tone_qmin`` and
       ``channel`` at ff_hot
   * - F3
     - At ff_hot the translinear pMOS ran with 51 to 57 mV across them and the loss sources
       with 40 mV, so copies delivered 28% less than their master.
     - high
     - Level shifters of at least 170 mV and copies with at least 4 VT at ff and 70 C. Open:
       the headroom rows still miss at every corner in the filter and at ss_cold and ff_hot in
       the AGC.
     - ``headroom`` and ``agc_headroom`` at every corner, ``filt_biquad`` at the crossings
       (``make crossings``)
   * - F4
     - At ss_cold gmin and source stepping failed and ngspice ran .ac on a fallback transient
       point that broke KCL, which printed a peak gain of -344 dB.
     - high
     - The AC and noise benches take their operating point from a long transient, and each
       prints the mismatch between a state's charge and loss currents, which fails on a point
       that is not a solution. The sweep runs only on a point that is a solution, so no figure
       comes from a fallback point. Open: the whole channel has no such point yet.
     - ``ac_qmax``, ``noise_qmax`` and ``filt_biquad`` (``op_error_pct``) at ss_cold
   * - F5
     - The AGC step started while the envelope still rose, and at ss_cold a change of
       -0.01 pA over noise read as 464% overshoot.
     - high
     - Steps start from a state whose envelope drifts by less than 1% over ten periods, and
       the overshoot measurement fails on a moving pre-step value or on a change below 5% of
       I0.
     - ``agc_step`` (``agc_stability``, ``agc_step_settled``), ``tests/test_measure.py``
   * - F6
     - With a 50 ms envelope the quiet-tone AGC loop has 52 degrees of margin and a settled
       0.4 to 4 nA step overshoots by 27% in a loop model.
     - medium
     - C_env doubled, for an envelope time constant near 100 ms.
     - ``agc_step`` at 4 nA and 10 nA at every corner, ``agc_env``
   * - F7
     - The compression bench read its 10 nA tone 30 ms after the start, during the recovery
       from the attack.
     - medium
     - The low tone runs 100 ms and the channel bench reads 141 ms after release, both
       with gmin 1e-14 (doc/notes/agc-gain-agreement.md).
     - ``compression_gain_10na`` against ``channel`` at tt, envelope drift rows
   * - F8
     - The stimulator-input mirror held IOUT at 0.17 V, below the 0.3 V compliance.
     - medium
     - The load is sized for mid-compliance, and the tone runs at both ends of the range.
     - ``tone_qmin`` with the load at 0.3 V and VDDA - 0.3 V
   * - F9
     - The settling measurement returned 0 ms for a line that never moved.
     - medium
     - A flat trace fails.
     - ``tests/test_measure.py``
   * - F10
     - Every clock edge through a kit buffer made ngspice solve the whole channel at
       picosecond steps, 31 to 37 minutes a corner.
     - medium
     - The clock reaches the bridge as a sine through 1 kOhm and stops in its source once
       READY is high. Kit buffers drive CLAMP and MUTE.
     - ``channel`` run time in the README, ``seq_cosim``
   * - F11
     - The reference had no loop-gain bench, and its pair was not matched to the filter's
       exponential devices, so the slope factors did not cancel in w0.
     - medium
     - A loop-gain bench, and a reference pair of the filter's device type with its bulk on
       its source. The pair is 40/5 um rather than the filter's 60/0.5 um, because the short
       finger spread I0 by 5%, so the slope factors differ by 1% to 4.6% over the corners.
     - ``ref_loop`` at every corner, ``make cf-temperature``
   * - F12
     - At the 1 uA tone the output carried about 200 nA of DC beside an 800 nA fundamental.
     - medium
     - The output's DC at the 1 uA tone is printed and held against the fundamental.
     - ``tone_qmin``
   * - F13
     - The first device rules left no legal device for a state half, because a 2/32 pMOS
       needs more than the supply at 2 uA at ss and 0 C.
     - high
     - The state path uses one wide pMOS geometry below an inversion coefficient of 0.1 at
       2 uA, with level-shifted diodes. The 2/32 class is kept for bias lines and IQ.
     - ``headroom`` with the state path at 2 uA at ss_cold, ``tone_qmin`` at every corner
   * - F14
     - The kit's gate capacitance on nanoamp nodes gives a lag that moves Q-max to 10 to 13,
       and lag and matching trade against each other.
     - high
     - Each state half loses only IQ/2, matched devices are sized for about 1%, and the IQ
       floor absorbs the remaining lag. The states idle near 40 nA at Q-max, not 10 nA.
     - ``ac_qmax`` and ``filt_biquad`` at every corner, ``filter_q_max_mismatch``
   * - F15
     - IQ as a difference multiplied line errors by 4.5, and an IQ line with eight slaves
       settled in up to 1.2 ms at ss_cold.
     - medium
     - IQ is a floor plus one side of the OTA pair, fed from a master scaled up eightfold.
     - ``agc_law`` over mismatch, ``wake_enable`` and ``wake_supply`` at ss_cold
   * - F16
     - A companding state recovers from an offset only at IQ/2C, so a state left off balance
       at power-down was still 0.55 V off at release.
     - high
     - Every state is held at balance while CLAMP is high and through power-down, and the
       count is 1280 periods.
     - ``channel`` and ``wake_burst`` (largest state offset and ring at release)
   * - F17
     - A slow clock through a bridge with two thresholds passes UNKNOWN, which the RTL counts
       as an edge, so the count ends early.
     - medium
     - A single-threshold bridge at VDDD/2, no buffer on the clock, and the release time
       printed.
     - ``channel`` (``channel_release``), ``seq_cosim``
   * - F18
     - A core sized for the sequencer's 64 cells (45 um wide) stops the platform's stock power
       grid with PDN-0185, because its TopMetal1 straps do not fit.
     - low
     - The core is 100.8 um by 98.3 um, so the stock grid is kept.
     - ``flow`` (``make flow``)
   * - F19
     - The routed sequencer fails all 15 global density rules of the platform's DRC deck. The
       stock fill adds no Activ or GatPoly fill, and the PDK's own filler leaves Activ and
       Metal1 to Metal5 below their density floors.
     - medium
     - The flow fills the block with the PDK filler's keep-out distances and denser patterns,
       then runs the platform's full deck, filler rules included. Every item of the deck,
       density included, counts in ``flow.violations``.
     - ``flow`` (``sequencer_routing``)
   * - F20
     - A lowpass biquad at Q-min driving the interstage cascode and the next biquad's input
       carries 7.1% THD at a 1 uA tone at tt, and 5.7% at IOUT behind the output stage,
       against 1.4% into the fixed 0.9 V sink of the filter bench.
     - medium
     - None yet. The model takes each biquad's harmonics with its real load, so its THD and
       dynamic range include them (doc/notes/output-stage-distortion.md).
     - ``model`` (the biquad and output tone runs it prints) at every corner
   * - F21
     - The model's peak gain at Q-min was 2 dB below the whole channel's .ac at tt, because
       the bandpass biquad's zero ratio from the line currents (IZ/I0 = 0.096) is not the
       circuit's (0.43 at Q-min) and a biquad behind the splitter has a lower gain than one
       behind another biquad.
     - medium
     - The model fits the bandpass biquad's gain and zero to its own .ac and measures the
       lowpass biquad behind another one.
     - ``model`` (``model_agreement``)
   * - F22
     - The whole channel's .ac for the model's comparison ran on a fallback point: 16.2% off
       at Q-min and 90.2% at Q-max at tt with the 10 ms input servo.
     - high
     - The model's channel run returns the input to the pin's rest voltage from its block
       deck, which gives a solution at Q-min at tt (0.77%) and ff_hot (0.73%). Open: Q-min at
       ss_cold (22.8%) and Q-max at every corner (doc/notes/model-channel-runs.md).
     - ``model`` (``channel_op_error_pct_qmin``, ``channel_op_error_pct_qmax``)
   * - F23
     - At ff_hot the model's dynamic range misses 78 dB: one biquad reaches only Q = 3.7 at
       IQ = I0/8, the input-referred noise density at 1 kHz is ten times that at tt, and a
       biquad at Q-min carries 12.5% THD at 0.5 uA.
     - high
     - None yet. The biquad's Q-max at ff_hot is the open filter_q_max item
       (doc/notes/filter-ff-hot-floor.md).
     - ``model`` (``dynamic_range`` at ff_hot, doc/model-sweep.md)
   * - F24
     - The operating-point judge of ac_qmax compared the drain currents of the IQ copy and the
       loss device of one state. The idle state copy MO2U, its drain on VDD, tunnels 7.5 pA into
       that state against a 132 pA IQ copy, so a true Newton solution read 5.6% and no fallback
       length could pass the 2% gate.
     - high
     - The judge sums every terminal current into the state node (IQ copy, both copies' gates,
       clamp switch, loss device), which closes to 0.04 pA at a Newton solution. The input
       servo was shortened from 10 ms to 2 ms, its slowest mode.
     - ``ac_qmax``, ``noise_qmax`` (``channel_operating_point``, ``noise_operating_point``),
       doc/notes/channel-operating-point.md
   * - F25
     - With 10 pF state capacitors the channel peaks at 950 Hz at tt and 810.8 Hz at ss_cold,
       below the 822.75 Hz limit.
     - high
     - None yet. State capacitors of 8.6 pF centred the peak at 1097.8 Hz at tt but raised one
       biquad's Q-min to 1.257 at ss_cold, so they were taken back
       (doc/notes/centre-frequency-centring.md).
     - ``ac_qmax`` (``centre_frequency``), ``filt_biquad`` (``filter_q_min``)
   * - F26
     - Started from a settled point, the whole channel rings at rest with Q near 24 at tt and
       with a growing amplitude at ss_cold (922 Hz, +99.5 /s), although each biquad's .ac Q is
       6 to 7. The 25 ms transient for the operating point at ss_cold stops with 'timestep too
       small'.
     - high
     - Not traced. Since the product loss of F27 the ring decays, with Q 6.96 at tt and 7.48
       at ss_cold (doc/notes/channel-operating-point.md).
     - ``ring_qmax`` (``channel_q_max``), ``ac_qmax`` at ss_cold
   * - F27
     - State common mode had DC gain 16 at Q-max; unequal halves made output DC (64% of
       fundamental, 3 nA, tt).
     - high
     - Loss x_u x_l/30 in both halves, thick-oxide output mirror, equal copy drains: 4.6%
       at 3 nA (doc/notes/state-common-mode.md).
     - ``tone_qmax``
   * - F28
     - The .ac and .noise points came from a 25 ms transient in 1 us steps, unsettled in the
       fourth biquad at tt (Q 5.96, spread 19.5%); thirty such runs led a CI run past 7200 s.
     - high
     - Newton iteration from stored rest points (``make points``, ``benches/settled.py``),
       also for the tone, ring and filter-mismatch runs; ff_hot still falls back
       (doc/notes/ci-time.md).
     - ``ac_qmax``, ``noise_qmax``, ``idle``, ``tone_qmax``, ``ring_qmax``, ``filt_qmax``
