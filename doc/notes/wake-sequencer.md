# Wake sequencer

The wake sequencer (`rtl/wake_sequencer.sv`) holds the envelope at the Q-max state and mutes the output while the channel wakes up. EN low, RST_N low or VDDA_OK low clear it at once, with or without a clock, and assert CLAMP and MUTE. Once all three are high, two clock edges synchronise the release, and the sequencer counts COUNT periods before it releases CLAMP and a further MUTE_DELAY periods before it releases MUTE and raises READY.

| Parameter | Value | Time at 32.768 kHz | Reason |
|---|---|---|---|
| COUNT | 1280 | 39.1 ms | A fourth-order ring at Q = 10 and ss_cold falls to 2% of its peak |
| MUTE_DELAY | 0 | 0 | MUTE is released with CLAMP |

MUTE_DELAY releases MUTE later than CLAMP, so that the AGC could leave Q-max while the output is still muted. It stays at 0 because the output stage weakens the rectifier's copy while MUTE is high, so the envelope hardly rises under mute (doc/notes/wake-burst.md), and each period of delay lengthens the clocked channel bench.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32.768 kHz clock |
| rst_n, en, vdda_ok | input | Any low clears the sequencer asynchronously |
| clamp | output | High holds the envelope capacitor at the Q-max state |
| mute | output | High mutes IOUT |
| ready | output | High once MUTE is released |

## Supply

The sequencer's cells stand on VDDS, a rail that the leaf cell seq_switch connects to VDDD through a pMOS header (4/0.5) while EN is high. With EN low the rail collapses, so the flip-flops' leakage cannot reach VDDD. The header's gate is driven by an inverter on VDDD, which with the EN input of pd_switch is all that draws from VDDD in power-down. VDDA_OK rises once the reference carries current, so the asynchronous clear holds the sequencer until the rail and the reference are both up.

## Testbenches

| Testbench | What it shows |
|---|---|
| logic (`tb/run_logic.py`) | Icarus: normal wake, an EN pulse between two clock edges, EN toggled with the clock stopped, VDDA_OK and RST_N falling mid-count, random toggles, all against a reference model, for COUNT 1280 and a short instance with COUNT 3 and MUTE_DELAY 2; the reset test fails on any unknown output |
| seq_cosim | The RTL in ngspice through d_cosim, clocked by a sine through 1 kOhm into a bridge with one threshold at VDDD/2, with kit buffers on its outputs: CLAMP at 1281.5 periods and READY at 1921.5 periods after the EN edge |
| channel | The same clock and sequencer around the whole channel, with the release times printed |
| powerdown | Both headers, the EN input and twelve flip-flops with three buffers on VDDS, EN low at ff_hot, VDDA and VDDD counted together |
