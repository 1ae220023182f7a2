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
that shows it, and each holds for the design as it stands.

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
     - Held. The loss-cancelling copy is trimmed 5% short to cover the systematic lag at
       tt, but eight mismatch samples give Q-max from 3.4 to 57 and one growing ring. The
       nMOS signal mirrors are the largest term. Open, and listed.
     - ``filt_biquad`` over eight samples (``filter_q_max_mismatch``), ``ring_qmax``
   * - S2
     - Sound present during wake-up meets a clamped Q-max filter, and the overload bursts out
       when MUTE is released.
     - high
     - Partly fixed. While MUTE is high the input splitter dumps both outputs, so the filter
       rests while it is clamped. At release the tone meets a Q-max filter, and the burst is
       not yet measured or limited. Open, and listed.
     - ``channel`` runs with its 10 nA tone present from before EN
   * - S3
     - For quiet tones the Q law gives an AGC loop gain near 10, so the loop is close to
       instability, and a step that ends at 1 uA cannot show it.
     - high
     - The envelope corner is set near f0/345 (about 50 ms), which holds within 4% over the
       three corners. The 1 nA to 10 nA step still overshoots by 27% at tt, and steps ending at
       0.4 nA and 1 nA are not yet run. Open, and listed.
     - ``agc_step`` (1 nA to 10 nA), ``agc_env``
   * - S4
     - No row measured Q-max, so a filter with the wrong Q, or one that oscillates in
       silence, passed every row.
     - medium
     - Fixed. Rows of the project's own hold Q-max of one biquad and of the whole clamped
       channel between 6 and 10 at every corner, from a ring whose growth fails the row.
     - ``filt_biquad`` (``filter_q_max``), ``ring_qmax`` (``channel_q_max``)
