# Gain at 10 nA in the channel and compression benches

The project's goal agc_gain_agreement_db holds the two gains of the 10 nA tone at tt within 0.3 dB: the clocked channel bench (channel_gain_typical) and the analog-only compression bench (compression_gain_10na). Once the state common mode was damped (doc/notes/state-common-mode.md), CI's run of 09370a5 read 24.19 dB in the channel and 29.70 dB in compression, 5.51 dB apart. There were two causes.

## Both benches read the recovery from the onset

The 10 nA tone meets the channel at Q-max, whose gain over the first ten periods is 45 dB, so the output and then the envelope overshoot: IQ reaches 1.18 nA in compression and 1.42 nA after the release in the channel, against about 0.72 nA settled. The gain then recovers by about 2.7 dB every ten periods until it is within 1 dB of its settled value. The envelope drift row (1% over ten periods) does not show this, because the threshold multiplies the loop gain: near the settled point 1% of envelope is about 5% of IQ and 2 dB of gain. Read over ten periods, the gain of the compression run was, in a scratch `signoff sim` run with the low tone held for 250 ms:

| Ten periods ending at | 54.7 ms | 72.9 ms | 91.2 ms | 100.3 ms | 109.4 ms and later |
|---|---|---|---|---|---|
| Gain (dB) | 26.78 | 29.96 | 30.63 | 30.68 | 30.69 to 30.70 |

The channel lags by the 39 ms of the clamp and by its larger overshoot. In a 300 ms scratch run it read 23.99 dB at 109.4 ms (the old read), 29.05 dB at 145.9 ms and 29.30 dB at 164.1 ms, and it stayed at 29.34 dB from 200 ms on.

## The channel's operating point left 1 pS on every node

Settled, the two benches still differed by 1.36 dB (29.34 against 30.70 dB), with IQ at 0.767 and 0.718 nA and the envelope at 37.46 and 36.59 nA: the channel's envelope was higher for a 14.6% smaller output. Every node voltage of the two settled runs was compared, averaged over the last ten periods. The clamp stack of the envelope capacitor had its two middle nodes at 0.17 V in the channel and at 1.19 V in compression. The kit's devices of the envelope lowpass, evaluated in a DC deck at the mean voltages of each run, balance the reference branch (ref_mid and ref_drain) to 6 fA in compression, but leave 0.8 pA and 2.35 pA in the channel, and at 0.17 V the clamp stack feeds its middle node 166 fA. A conductance of about 1 pS from every node to ground accounts for the middle nodes and for ref_mid.

The channel bench finds its operating point the default way: Newton iteration, gmin stepping and source stepping fail, and ngspice's transient operating point succeeds. The run then behaves as if the diagonal conductance of the failed gmin stepping, the gmin option's default of 1 pS, stays on every node. The compression bench takes its point by Newton iteration alone from the stored rest point (benches/settled.py), with no gmin stepping. At the envelope lowpass's 24 pA reference current, 1 pS at a node near 0.8 V is about 3% of that current, and the loop gain of about 10 at this tone turns it into the 7% of IQ seen.

A channel bench whose operating point skips the three steps (`optran 0 0 0 100n 10u 0`) stopped with 'timestep too small' at the release at tt, ngspice naming the Norton return. With the gmin option at 1e-14, which the Q control's block benches already use, the stepping conductance and the device-level one are both 100 times smaller, but the release again stopped at tt in the same way. With 1e-13 the tt run read 30.56 dB against 30.68 dB in compression, a tenth of the 1.36 dB, and the ff_hot run stopped at the release instead. The release converged at every corner once the sequencer's output bridge had 2 ns edges in place of 200 ps; the kit buffers still make the edges at the pins. One tt run with 1 TOhm from CLAMP, MUTE, READY and VDDS to ground also converged, and so did one with those, the 2 ns bridge and 1 TOhm from the input network's nodes together; 1 TOhm from the input network's nodes alone did not.

## Repair

- channel.sp and compression.sp set the gmin option to 1e-14 beside abstol.
- channel.sp gives the sequencer's output bridge 2 ns edges.
- compression.sp holds the low tone for 110 periods (100.27 ms) and reads its last ten.
- channel.sp runs to 180 ms and reads the ten periods before it, ending 140.8 ms after the release.

## Results

`signoff sim` of this commit's channel and compression benches, at schematic level:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| channel_gain (dB) | 30.68 | 15.28 | 26.38 |
| channel_envelope_drift (%) | 0.0004 | 0.52 | 0.57 |
| channel_release (periods) | 1281.5 | 1281.5 | 1281.5 |
| compression_gain_10na (dB) | 30.68 | | |
| compression ratio | 5.12 | | |
| compression_envelope_drift, 10 nA and 1 uA (%) | 0.023, 1.24 | | |

agc_gain_agreement_db is 0.003 dB. Before the repair the channel read 24.19 dB at tt in CI's run of 09370a5, and 15.91 dB at ss_cold and 31.00 dB at ff_hot in a local run of it; the compression ratio was 4.53.

## Not mended

The other benches whose operating point goes through the failed gmin stepping keep the 1 pS: startup, wake_supply, wake_burst, bias_dc, filt_biquad and headroom. Their currents are nanoamps except in the envelope lowpass, so wake_burst is the one whose figures it moves. Scratch wake_burst runs with the transient op alone read burst ratios of 14.4 (tt), 17.6 (ss_cold) and 8.74 (ff_hot) for the 10 nA tone, against 22.5, 16.4 and 8.74 with the 1 pS; its rows are pending against a limit of 2.
