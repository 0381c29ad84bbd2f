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

## 2. Blocks

Leaf cells are xschem schematics in `xschem/`, netlisted by `make netlists`.
The upper levels in `netlist/` are hand-written SPICE, and their resistor and
capacitor sizes come from `netlist/coeffs.spice`, which `make coeffs`
generates. The loop is wired once in `netlist/loop.spice` (`loop_net`), which
`rotsa_analog` and the stab bench both place around the three amplifiers.
The fast-loop core (`core`: att, th, gm, comp, dff and clkbuf) is drawn by the
Magic script `layout/core.tcl` (`make layout`), and every loop bench
simulates its extraction with the parallel fingers merged and the shorted
dummies dropped (`make merged`, `doc/core.rst`). The table below lists the
cells.

| Cell | Function |
|---|---|
| ota_int1, ota_int2 | Two-stage Miller OTAs, lvt NMOS input pair, continuous-time CMFB, outputs off in power-down |
| ota_sum | Single-stage folded-cascode OTA compensated by its load, lvt NMOS input pair, continuous-time CMFB, outputs off in power-down |
| bias | Constant-gm bias on res_high_po with start-up, five 10 uA outputs, a 100 uA output for the summer and vcm = vdd/2 |
| dac_ref, dac | Loop forcing vref across Rref (lvt current-mirror amplifier, masters at four times the DAC current), an RC filter of 1 to 2 MHz on the DAC's gates with a precharge of its nodes while int_rst is held, and the cascoded NRZ current-steering DAC of 25 uA a side |
| rstsw, inv | Integrator reset switch, and the inverter of the reset and power-down controls |
| att, th, gm | 4:1 resistive attenuator, master-slave track-and-hold with 40 fF hold capacitors, and degenerated transconductor of the fast loop; gm runs 10 uA a side and holds its outputs, the summer's virtual grounds, about 80 mV above vcm by a resistor level shift |
| comp, dff, clkbuf | StrongARM comparator with SR latch, retiming flip-flop, clock drivers gated at the first gate, with a gated clock for the sequencer that stops while pd is high |
| rotsa_seq | Wake-up sequencer (SystemVerilog, `rtl/`), placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow (`flow/`) |

## 3. Ports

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
for 80 clocks while the bias, the summer and the DAC's reference settle, and
ready rises after 32 more clocks of loop settling, at clock 114 (0.89 us).
The same holds for the first wake-up after the supply ramp, when the
reference's filter capacitors start at the rails.

The sequencer runs on a copy of clk that is stopped while pd is high. When
pd falls while clk is high, that copy restarts with a rising edge at once,
and the edge counts as clock 1. ready therefore rises 112.5 to 113 periods
after pd falls in that case (0.880 us in the wake bench), and 113 to 113.5
periods after it when pd falls while clk is low. The first synchronizer
stage can miss the restart edge in silicon, because it arrives together
with the release of the reset, and ready then rises one clock later.

## 4. Results

The table below gives each row of the specification with its worst figure
over the corners tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 125 C, resistors and capacitors low).
Every figure comes from one `signoff run signoff/rotsa.toml` (the run of
`make test`, in the clean-clone CI run of commit d358b2a), in which the
fast-loop core is its extracted layout, with parallel fingers merged and
shorted dummies dropped, and every other block is its schematic; the
table says "extracted core" for those. Every loop bench feeds the macro
through 1 nH and 0.5 Ohm a rail. The model's figures take their
parameters from block simulations of the same kind at the same corner.
The spec check ended SIGNOFF OPEN with 24 of 25 items passed, only the
pending sndr row failing, and its four planted faults were caught. The
core's own row comes from `signoff run signoff/core.toml` in the same run,
which ended SIGNOFF PASS, and pytest passed 335 tests with one listed miss.
`doc/datasheet.rst` gives the minimum, typical and maximum of each row.
The tracking and agreement rows take the mean of the bits read at
mid-period, so they move in steps of one bit of 512, 0.39% FS
(`doc/design_notes.rst`, 4.14). The ten mismatch samples read 0.39, 0.39,
0.78, 0.78, 0, 0.39, 0.78, 0.78, 0 and 0% FS (seeds 1 to 10). The last two
rows are the configuration's own and repeat the wake-up rows on the first
wake-up after a supply ramp from 0 V.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| DC tracking at +-0.5 FS, typical | at most 2% FS | 0% FS | tt | extracted core, dc bench |
| DC tracking at +-0.5 FS, every corner | at most 2% FS | 0.78% FS | ff_hot | extracted core, dc bench |
| DC tracking over 10 mismatch samples | at most 2% FS | 0.78% FS | tt samples 3, 4, 7, 8 | extracted core, dc bench |
| First integrator swing, -6 dBFS 500 kHz, 512 clocks from ready | at most 80% | 47.2% | ff_hot | extracted core and sequencer RTL, conv bench |
| Second integrator swing | at most 80% | 33.8% | ff_hot | extracted core and sequencer RTL, conv bench |
| Power, converting | at most 16 mW | 7.41 mW | tt | extracted core and sequencer RTL, conv bench |
| Power-down supply current | at most 25 uA | 8.54 uA | ff_hot | extracted core, then the routed sequencer's standard cells on the clock and pd it delivered, pd bench |
| pd falling to ready | at most 2 us (stretch 1 us) | 0.880 us | every corner | extracted core and sequencer RTL, wake bench |
| Tracking after ready | at most 2% FS | 0.39% FS | ff_hot | extracted core, wake bench |
| Phase margin, int1 / int2 / summer | at least 45 deg | 88.9 / 88.8 / 80.6 deg | ff_hot / ff_hot / ss_cold | extracted core, stab bench |
| Phase margin, worst CMFB loop / reference loop | at least 45 deg | 67.0 / 79.8 deg | ff_hot / ss_cold | extracted core, stab bench |
| Bias start-up at 0.35 us | at least 90% | 99.9% | ss_cold | schematic, start bench |
| Core loop delay, 1 mV, 45% duty | 1.0 to 1.3 clocks | 1.05 to 1.10 | every corner | extracted core, core bench (core.toml) |
| Peak SNDR in 2 MHz, RC at 0.75 to 1.25 | at least 56 dB (stretch 60 dB) | 48.92 dB, not met | ss_cold, rc_spread 1.25 | model, model bench |
| Quantizer delay 1.0 to 1.3 clocks | at most 3 dB | -0.17 dB | ff_hot | model, eld bench |
| Model against transistors, +-0.5 FS | at most 1% FS | 0.39% FS | tt | model and extracted core, agree bench |
| Sequencer bench around the model | no failure | 0 failures | tt | sequencer RTL and model, logic bench |
| Sequencer reset test | no unknown output | 0 outputs | tt | sequencer RTL, logic bench |
| Sequencer routing, DRC and antenna violations | none | 0 | | stock OpenROAD flow, flow bench |
| Sequencer setup slack, 5% derate | at least 0 ns | 3.27 ns | slow Liberty | flow bench |
| Sequencer hold slack, 5% derate | at least 0 ns | 0.106 ns | fast Liberty | flow bench |
| First wake-up after the supply ramp, pd falling to ready | at most 2 us | 0.880 us | every corner | extracted core and sequencer RTL, powerup bench |
| First wake-up after the supply ramp, tracking after ready | at most 2% FS | 0.39% FS | ss_cold, ff_hot | extracted core and sequencer RTL, powerup bench |

The flow bench runs the stock flow at the slow (ss, -40 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners of sky130_fd_sc_hd with a 5%
derate on every delay, early and late, and reads the worst slack of both
corners after routing. The pd bench runs the loop with the sequencer in
Icarus, then simulates the routed sequencer as the kit's standard-cell
transistors on the clk_seq and pd that the macro delivered, and prints the
sequencer's clock edges after pd rises (0).

The spec check of `signoff/rotsa.toml` took 210.3 CPU minutes in that run
on an 8-core machine and its planted faults 33.7 more, and the whole
`.ci/run` 248.5 (user and system time), against the 150 of the plan for
the whole of `make test`, which stays open in `signoff/pending`
(`ci-budget`, `doc/cpu_time.rst`, section 15).

The peak SNDR row is out of reach, as the analysis expected: the
real-number model of the repaired circuit gives 48.92 dB at its worst
point against the 56 dB limit, and three recorded attempts on the model
reached 48.72 dB at best (`doc/attempts/sndr-analysis.rst`). The
datasheet, `doc/datasheet.rst`, gives every row with its minimum, typical
and maximum over the corners, the operation of the macro and its curves.

The transistor modulator's spectrum with a -6 dBFS 500 kHz sine (`make
main CORNER=...`, the `main` bench of `signoff/rotsa.toml` run with
`signoff sim` at commit a5bdcfe, drawn core extracted and every other block
schematic, SNDR estimated in 2 MHz from a 4096-point record) is compared
below with the model's on the same record (`python3 -m rotsa.model
spectrum`, block figures of the blocks bench at the same commit and
corner):

| Corner | Transistors | Model | Transistor run |
|---|---|---|---|
| tt | 48.75 dB | 48.94 dB | `signoff sim signoff/rotsa.toml main --corner tt`, extracted core |
| ss_cold | 45.77 dB | 47.19 dB | `signoff sim signoff/rotsa.toml main --corner ss_cold`, extracted core |
| ff_hot | 52.63 dB | 51.89 dB | `signoff sim signoff/rotsa.toml main --corner ff_hot`, extracted core |

Each transistor run took about 23 CPU minutes. The model follows the
transistors within 1.5 dB at every corner (`doc/design_notes.rst`, 7.9).
Later commits changed the track-and-hold's slave switch, the summer's
bias and the reference's power-down path, and for the wake-up the bias
current of the summer and a precharge of the reference's filter; these
spectra were not run again. Everything that is not met or not built yet stands in
`signoff/pending` with its reason.

![Bitstream spectra, transistors and model](doc/spectrum.png)

## 5. Use

The tools are those of the machine image: ngspice, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts (at
`$FLOW_HOME`) and `signoff`, the project's sign-off command. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`. There are two
configurations: `signoff/rotsa.toml` (the macro's rows, kind models) and
`signoff/core.toml` (the drawn core, kind analog). They share the drawn core's
entry, `signoff/core_cell.toml`, and `signoff/cells.toml` lists the macro's
cells for `signoff/rotsa.toml` and `crossed/crossed.toml`.

The main job runs the transistor modulator with a -6 dBFS sine and writes
its bitstream spectrum with the SNDR estimate, at tt unless a corner is
named:

    make main
    make main CORNER=ss_cold

The real-number model (`model/rotsa_model.sv`, run in Verilator) takes
its parameters from block simulations at the corner (`python3 -m
rotsa.blocks`). `make model CORNER=...` runs its peak SNDR at the three
rc_spread values, and with a saved blocks.json the model runs alone, for
example

    PYTHONPATH=python python3 -m rotsa.model sndr --blocks blocks.json --rc-spread 1.25 --out run
    PYTHONPATH=python python3 -m rotsa.model spectrum --blocks blocks.json --out run --png spectrum.png

where `--set NAME=VALUE` and `--times NAME=FACTOR` change one model
parameter for a design study. `python3 -m rotsa.plots` makes the
datasheet's curves.

The tests (both sign-off runs, then the measurement and coefficient tests):

    make test

`make logic` runs the sequencer's bench around the model and its reset test
in Icarus (the `logic` bench of `signoff/rotsa.toml`). `make all` also runs
the sequencer's flow once into `build/flow` and turns its routed netlist
into `build/seq/rotsa_seq.spice` for the pd bench. `make layout` draws the
core, `make merged` writes the netlist of it that the benches simulate,
`make core-png` plots it, `make coeffs` reruns the coefficient
study, and `make -j5 crossed` runs the block benches at the
crossed corners of `crossed/crossed.toml`, outside CI. Every run prints
its CPU time last, and

    PYTHONPATH=python python3 -m rotsa.cputime build/signoff/rotsa

adds them up by bench after a sign-off run.

## 6. Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | The datasheet: features, pins, operation, electrical characteristics over the corners and the main curves |
| doc/coefficients.rst | Loop coefficients, NTF, swings, DC error and component values (generated by `make coeffs`) |
| doc/core.rst | The drawn core, its loop delay and fast-loop gain at each corner |
| doc/blocks.rst | Block figures for the real-number model at each corner (the blocks bench) |
| doc/cpu_time.rst | Simulator settings against a reference run, and CPU time of each bench |
| doc/attempts/ | Analysis of the peak SNDR row with its three attempts on the model, and the attempts at the mismatch tracking row |
| doc/design_review.rst | Findings of the reviews and the run that covers each |
| doc/design_notes.rst | Design failures met, with cause and fix |
