# Residue amplifier sizing report

## 1. Design

`blocks/ota/size.py` reads the gm/ID tables (`doc/gmid.md`) through `brequa.gmid` and the
design choices in `blocks/ota/budget.toml`, solves the operating point of every device at the
15 conditions, checks every line of the budget (`doc/ota/budget.md`), and writes
`blocks/ota/sizing.toml`. Every device, resistor and capacitor is listed there with its size, its
current as a ratio of `ibias` at tt 27 C, and its least VDS margin with the condition where it
falls. The file is committed, and a test regenerates it from the committed inputs and compares
the two byte for byte.

The figures on this page and in `doc/ota/sizing_tables.md` come from
`python blocks/ota/size.py --report doc/ota/sizing_tables.md` at commit 52b2d6a, on the tables
that `make` swept with the sweep of commit d0f566c, which `sizing.toml` names in its header. The
design's input common mode is VCMI = 0.15 V.

## 2. Operation of the sizing

Each device's current is set by its mirror: the folding-source cell from the 10 uA reference,
whose reference unit runs under a cascode of its own, and an nfet mirror from the diode that the
cell's third output feeds. The sizing looks up each device's VGS at its current and VDS in the
tables. It solves the cell's bias loop first (its bias diode fed by the nfet mirror, which the
cell feeds), then the first stage by passes over the fold node: the pair's source follows VCMI
less the pair's VGS at the tail's half current, the fold node sits a pfet cascode VGS above the
cell's cascode gate, the cascode branch carries the source current less the pair's, and the
first stage's output common mode settles at the sinks' gate voltage for that current. The
second-stage current follows from the common-source devices at that gate voltage and
VDS = VDD/2.

Before any condition is solved, the sizing draws every cell of the budget's `[cell.*]` tables
with its generator and fails, writing no file, when a generator refuses a size, a slot does not
hold what it names, an entry is held twice or no cell holds an entry (`doc/ota/budget.md`
section 9). It then fails, naming the device or figure, the condition and the value, when any
of the following is missed at any of the 15 conditions:

- VDS over VDSAT of 50 mV for every device meant to be in saturation (all but the
  folding-source cell's mirror devices m3, mbp and mpn, and mbna, `budget.md` sections 3 and 8);
- gm/ID between 5 and 40 /V;
- the push source's current at 1.2 times the level shift it must push;
- idd at 600 uA;
- the gain, with the sensing resistors' drift, at the gain that gain_err asks at that
  condition's beta plus 3 dB;
- the phase margin at 60 deg, and at 55 deg with the second-stage current 2.2 sigma low;
- the settling at 45 ns, also with the second-stage current 2.2 sigma low;
- the fold pole at 4 times the crossover;
- the input offset sigma at 2.5 mV.

A lookup that leaves the tables' grid, a diode, a cascode's source or a fold node that does not
settle, and a folding source that carries no more than the pair are errors of their own.

## 3. Results at the 15 conditions

`doc/ota/sizing_tables.md` gives, one row a condition: the device list, every node voltage, every
branch current, every device's VDS margin and gm/ID, the estimates of the budget, and the
mismatch terms. The following table gives the figures with the least margin and where they bind.

| figure | least or greatest | line | condition |
| --- | --- | --- | --- |
| VDS over VDSAT, saturated devices | 51 mV (mls2n) | 50 mV | sf -40 C |
| second-stage current per side | 74.7 to 131.7 uA | | fs -40 C, sf 125 C |
| first-stage output common mode | 0.431 to 0.582 V | | sf 125 C, fs -40 C |
| idd | 432.8 uA | 600 uA | sf 125 C |
| output common mode error from the servo's offset | -9.8 to +33.8 mV | 20 mV (stretch row `ocm_err`) | ss -40 C |
| gain with the resistors' drift | 54.4 dB | 53.2 dB | ss 125 C |
| phase margin estimate | 60.1 deg | 60 deg | ff -40 C |
| phase margin, I2 2.2 sigma low | 55.8 deg | 55 deg | ff -40 C |
| settling estimate | 40.0 ns | 45 ns | ss 125 C |
| fold pole over crossover | 11.7 | 4 | ff -40 C |
| input offset sigma | 2.04 mV | 2.5 mV | ss 125 C |
| input noise at 1 MHz (`blocks/ota/noise.py`, commit d8b4aa9) | 24.7 nV/sqrt(Hz) | 20 nV/sqrt(Hz) (stretch row) | ss 125 C |

The estimates with the least margin are the phase margin at ff -40 C (0.1 deg over its line, and
0.8 deg with the second-stage current low) and the gain at ss 125 C (1.2 dB). The settling at
ss 125 C holds 5.0 ns. The noise and the output common mode's error are over their stretch rows,
which gate nothing (`budget.md` sections 8 and 10).

## 4. Second simulation: the first stage in AC

`blocks/ota/first_stage.py` builds the sized first stage from `sizing.toml`: the folding-source
cell as its generator draws it (`[cell.fold]`, its 50 tie-off and end dummy fingers included),
the first-stage sensing resistors as the resistor array of `[cell.r1]`, and the nfet mirror, the
tail, the native pair, the nfet cascodes with their bias stack and the sinks as transistors, one
kit instance a finger. Before it simulates, it reads the cell's netlist and checks that its
fingers, sorted by their terminals, are the sizing's devices. The bench holds the two outputs
with ideal sources at the output common mode that the sizing computes, drives the inputs at VCMI
with an ideal 10 uA sink on the reference, and runs ngspice once a condition. It reads the
operating currents, gm1 (the differential AC current into the held outputs over the differential
input), and the fold node's own pole (the 3 dB point of its impedance, driven by a differential
AC current with the outputs held). It holds gm1 and the fold pole within 10 % of the sizing's
estimates and the currents within 2 %.

The run `python blocks/ota/first_stage.py --markdown doc/ota/first_stage_check.md` at commit
d8b4aa9 gives the three conditions in `doc/ota/first_stage_check.md`;
`tests/test_ota_first_stage.py` runs tt 27 C. The following table summarises it.

| condition | gm1 (uS), sizing / simulation | fold pole (MHz), sizing / simulation | currents | fold lag at the crossover (deg), one pole / simulation |
| --- | --- | --- | --- | --- |
| tt 27 C | 411.8 / 411.3 | 559 / 559.8 | within 0.05 % | 3.83 / 5.77 at 37.4 MHz |
| fs 125 C | 348.8 / 325.5 | 451.4 / 485.4 | 2.0 to 7.9 % high, missed | 3.64 / 5.33 at 28.7 MHz |
| ff -40 C | 548.2 / 548.1 | 642.5 / 645.3 | within 0.03 % | 4.88 / 7.20 at 54.9 MHz |

The first run of this bench on the cell found the fold pole 15 to 21 % under the estimate at all
three conditions. The cell's cascode row holds tie-off fingers, gate on the body, between units
of different outputs, and end dummies, and their diffusions put 42 idle terminals on one fold
node and 38 on the other. With those fingers removed from a copy of the cell's netlist, the pole
agreed within 0.4 % (a diagnostic run, not kept). The estimate now adds one idle cascode
finger's drain capacitance, read from the tables at the fold node's voltage with its gate on
vdd, for each idle terminal on the worse fold node, and agrees within 0.5 % at tt 27 C and
ff -40 C.

At fs 125 C the currents read 2.0 to 7.9 % over the estimate, and gm1 6.7 % under it. The cell's
tie-offs leak there: the reference's intermediate node sits at 0.885 V and the fold nodes at
0.846 V, and the fast, hot pfets conduct with the gate on vdd. The eight tie-offs between the
reference's and the fold nodes carry about 0.6 uA into the reference, so every mirrored current
rises, and the 30 tie-offs between the two fold nodes conduct about 137 uS differentially, which
costs gm1. The estimate leaves the leakage out, and these misses stand on the check's page.
The generator's tie-off placement, which assumes that the nodes on both sides of a tie-off sit
at one voltage, does not hold between a reference and an output at the fold.

The phase lag of gm1 at the crossover is 1.7 to 2.3 deg more than the single fold pole gives.
An earlier probe attributed such extra lag to two right half-plane zeros, the pair's gate-drain
feedthrough and the cascode's drain-to-source charge; that breakdown was not repeated on this
bench. The phase-margin estimate leaves it out, and it takes part of the estimate's 5 deg
allowance.

## 5. What a table lookup cannot see

- Layout parasitics on the fold nodes, the first stage's outputs and the summing node. The
  extracted benches measure them (steps 18 to 20).
- The CMFB loops, the servo loop and their interaction with the differential loop: the loop
  bench (step 15) measures pm_cm1, pm_cm2 and pm_servo.
- The servo's own offset, and so the output common mode's error: the AC bench (step 14).
- The right half-plane zeros of the fold path (section 4), which the phase-margin estimate
  leaves out; the loop bench measures pm_diff.
- Compression of the gain over the output range: the swing and MDAC benches (steps 14 and 16).
- The operating point of the whole netlist, including the servo's output and the second stage's
  current, which the operating-point bench of step 13 measures at the 15 conditions.

## 6. Not done

- No mismatch simulation was run; the mismatch terms are hand calculations from the models'
  threshold slopes and the plan's measurement of the native pair.
- The tie-off leakage of the folding-source cell at fs 125 C (section 4) is neither modelled by
  the sizing nor removed from the cell.
- The element count (513 fingers of the devices, dummies and tie-offs left out, and 180 resistor
  units) is over the simulation budget of the plan; issue 31 cuts it.
