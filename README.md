# Rotsa

Rotsa is a hard macro for the receive path of a powerline modem: a
second-order continuous-time delta-sigma modulator on SKY130 1.8 V devices.
It turns a differential input into a 1-bit bitstream at 128 MS/s for a 2 MHz
band, works from 1.62 V to 1.98 V and from -40 C to 125 C, and has a
power-down pin with a defined wake-up.

The loop tolerates up to 1.3 clocks of quantizer delay by fast-loop
excess-loop-delay compensation. The comparator and its retiming flip-flop get
a whole clock. A track-and-hold samples the summing amplifier's output v on
the comparator's edge, and a degenerated transconductor feeds it back into
the summer's virtual ground with gain kf. A capacitor from the first
integrator's output into the same virtual ground sets k0.

## 1. Block diagram

```
 inp ─Rin─┐  ┌──────┐ x1  ┌──────┐ x2
          ├─►│ int1 ├──┬─►│ int2 ├──┬──── a2 ────►┌──────────┐  v   ┌──────┐   ┌─────┐
 inn ─Rin─┘  └──▲───┘  │  └──┬───┘  │             │  summer  ├──┬──►│ comp ├──►│ dff ├──┬─► bs
   │            │ ▲    ├─ a1 ┼──────┼────────────►│ ota_sum  │  │   └──▲───┘   └──▲──┘  │
   │            │ └ g1 ┼─────┼──────┘     k0 ────►│  + Rf    │  │      clk        clk   │
   │            │      └─ Ck0 (d/dt) ─────┘  -kf ►│          │  │                       │
   └──── a0 ────┼───────────────────────────────►└──────────┘  │                       │
                │                               gm ◄── th ◄── att ◄┘ (clk)              │
                └────── dac ◄── dac_ref (vref / Rref) ◄───────────────────── d, db ◄────┘
```

## 2. Ports

The macro's ports are listed in the table below. The clock and the reference
come from the SoC, and the input common mode is the driver's.

| Port | Dir | Description |
|---|---|---|
| inp, inn | in | Differential input. Full scale (FS) is 1.0 V differential peak at vref = 0.5 V. Common mode vdd/2 +- 50 mV |
| vref | in | Reference voltage, 0.5 V, high impedance |
| clk | in | 128 MHz CMOS clock, 50% +- 5% duty, running through power-down and wake-up |
| pd | in | Power-down, active high, asynchronous to clk |
| bs | out | Bitstream, retimed on the rising edge of clk (1 means the input is positive) |
| ready | out | High while bs is valid |
| vdd, vss | supply | 1.62 V to 1.98 V |

pd must be held high while vdd rises and until vdd is within its range.
pd is the sequencer's only reset, so a sequencer powered up with pd low
starts in an arbitrary state and ready can be high before the loop has been
reset. Any interval with pd high after that clears it.

The wake-up sequence is counted in clocks from the falling edge of pd. The
release is synchronized in 2 clocks, int_rst holds both integrators in reset
for 48 clocks, and ready rises after 64 more clocks of loop settling, at
clock 114 (0.89 us).

## 3. Results

RESULTS_TABLE

## 4. Use

The tools are those of the machine image: ngspice, xschem, Icarus Verilog
and `signoff`, the project's sign-off command. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

The main job runs the transistor modulator at the typical corner with a
-6 dBFS sine and writes its bitstream spectrum with the SNDR estimate:

    make main

The tests (the sign-off run, then the measurement and coefficient tests):

    make test
