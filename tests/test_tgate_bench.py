# ==============================================================================
# test_tgate_bench.py
# Switch bench read against planted elements, direct ngspice
# ==============================================================================
import math
import pathlib
import re

import pytest

from deckrun import built_spices, figure, kit_header, run_deck, set_param, with_header

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "tgate.sp"
CELL = re.search(r"^Xdut\s.*\s(tgate_\S+)\s*$", DECK.read_text(), re.M).group(1)
INPUTS = ("in10", "in25", "in75", "in90")
FIGURES = ("ron_ohm", "pedestal_mv", "ron_vin_mv", "pedestal_vin_mv", "ron_low_ohm",
           "ron_high_ohm", "ron_low_vin_mv", "ron_high_vin_mv",
           *(f"pedestal_{name}_mv" for name in INPUTS))

# the deck's hold capacitor, clock edge and read-out delay
CHOLD_PF   = 0.5
TEDGE_NS   = 0.1
TSETTLE_NS = 2.0


def deck_text(params=(), text=None):
    text = DECK.read_text() if text is None else text
    for name, value in params:
        text = set_param(text, name, value)
    return text


def bench(workdir, params=(), text=None, cell=CELL):
    text = with_header(deck_text(params, text), *built_spices(ROOT, [cell]))
    output = run_deck(text, workdir)
    return {name: figure(output, name) for name in FIGURES}


def switch_replaced(line):
    """The deck with the on-resistance switch replaced by a bench element between its a and b."""
    text, count = re.subn(r"^Xdut\s.*$", line, DECK.read_text(), flags=re.M)
    assert count == 1
    return text


def hold_switches_replaced(ohm):
    """The deck with each hold switch replaced by a bench resistor from its input to b."""
    text, count = re.subn(r"^Xh(\d+)\s+(\S+)\s+(\S+)\s.*$", rf"Rh\1   \2  \3  {ohm:g}",
                          DECK.read_text(), flags=re.M)
    assert count == len(INPUTS)
    return text


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("base"))


# ------------------------------------------------------------------------------
# On-resistance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ohm", [1000, 3010], ids=["1k", "past_limit"])
def test_resistor_reads_its_resistance(ohm, tmp_path):
    """A bench resistor in place of the switch reads its own value in both bands, and 3010 ohm
    reads past the 3000 ohm limit."""
    figures = bench(tmp_path, text=switch_replaced(f"Rdut   ron_a ron_b  {ohm}"))
    assert figures["ron_ohm"] == pytest.approx(ohm, rel=0.005)
    assert figures["ron_low_ohm"] == pytest.approx(ohm, rel=0.005)
    assert figures["ron_high_ohm"] == pytest.approx(ohm, rel=0.005)
    if ohm > 3000:
        assert figures["ron_ohm"] > 3000


@pytest.mark.parametrize("law, want", [
    ("2500 - 2000 * v(ron_a)", dict(ron_ohm=2500, ron_vin_mv=0, ron_low_ohm=2500,
                                    ron_high_ohm=1000, ron_low_vin_mv=0, ron_high_vin_mv=750)),
    ("1000 + 1500 * v(ron_a)", dict(ron_ohm=2500, ron_vin_mv=1000, ron_low_ohm=1375,
                                    ron_high_ohm=2500, ron_low_vin_mv=250, ron_high_vin_mv=1000)),
    ("abs(v(ron_a) - 0.1625) < 5m ? 2000 : abs(v(ron_a) - 0.8375) < 5m ? 2500 : 1000",
     dict(ron_ohm=2500, ron_vin_mv=837.5, ron_low_ohm=2000, ron_high_ohm=2500,
          ron_low_vin_mv=162.5, ron_high_vin_mv=837.5)),
], ids=["low_band_larger", "high_band_larger", "peaks_between_coarse_steps"])
def test_larger_band_is_picked(law, want, tmp_path):
    """A bench resistance that falls with the input peaks at the low band's first point and the
    high band's first; one that rises peaks at each band's last. The figure takes the larger
    band either way, and the four band ends are where the sweeps start and stop. Peaks at
    13 and 67 VDD/80, which a sweep in steps of VDD/20 would step over, are found too."""
    line = f"Bdut   ron_a ron_b  I = v(ron_a, ron_b) / ({law})"
    figures = bench(tmp_path, text=switch_replaced(line))
    for name, value in want.items():
        assert figures[name] == pytest.approx(value, rel=0.005, abs=1e-6), name


def ac_ron_ohm(workdir, vin):
    """Small-signal resistance of the cell's two switches, drawn here from the kit's devices
    at the sizes in the cell's name, at zero volts across them and the given input."""
    sizes = re.search(r"_nlvt_w([\dp]+)_l([\dp]+)_nf(\d+)_plvt_w([\dp]+)_l([\dp]+)_nf(\d+)$",
                      CELL).groups()
    wn_um, ln_um, nfn, wp_um, lp_um, nfp = (float(s.replace("p", ".")) for s in sizes)
    lines = [f"Xn{k} b vdd a 0 sky130_fd_pr__nfet_01v8_lvt w={wn_um} l={ln_um}"
             for k in range(int(nfn))]
    lines += [f"Xp{k} b 0 a vdd sky130_fd_pr__pfet_01v8_lvt w={wp_um} l={lp_um}"
              for k in range(int(nfp))]
    text = "\n".join(["switch small-signal check", kit_header(),
                      "Vdd vdd 0 {vdd}", f"Va a 0 {vin} ac 1", f"Vb b 0 {vin}", *lines,
                      ".control", "set num_threads = 1", "ac lin 1 1 1",
                      "let ron_ac_ohm = 1 / real(i(vb))", "print ron_ac_ohm", ".endc", ".end"])
    return figure(run_deck(text, workdir), "ron_ac_ohm")


def test_ron_agrees_with_small_signal(base, tmp_path):
    """At tt 27 C the largest on-resistance of each band is within 2 % of the AC resistance of
    the kit's devices at the input where it was found, about 330 ohm at VDD/4 and 640 ohm at
    3 VDD/4. The bench's 1 mV across the switch moves the devices' bias, and so the reading,
    by under 1 %."""
    for band in ("low", "high"):
        vin = base[f"ron_{band}_vin_mv"] / 1e3
        assert base[f"ron_{band}_ohm"] == pytest.approx(ac_ron_ohm(tmp_path / band, vin), rel=0.02)


# ------------------------------------------------------------------------------
# Hold step
# ------------------------------------------------------------------------------

def planted_step_mv(plant_ff, ohm):
    """The step that a planted capacitor, ramped by 1 V over the clock edge, leaves on the
    hold capacitor through a resistor from the input, read 2 ns after the ramp ends."""
    c_pf = CHOLD_PF + abs(plant_ff) * 1e-3
    tau_ns = ohm * c_pf * 1e-3
    ramp = -tau_ns / TEDGE_NS * math.expm1(-TEDGE_NS / tau_ns)
    return math.copysign(abs(plant_ff) / c_pf, plant_ff) * ramp * math.exp(-TSETTLE_NS / tau_ns)


@pytest.mark.parametrize("ohm", [1e12, 4e3], ids=["held_open", "held_on"])
@pytest.mark.parametrize("plant_ff", [0.5, -0.5], ids=["rising", "falling"])
def test_planted_step_reads_back(plant_ff, ohm, tmp_path):
    """Each of the four hold switches is replaced by a bench resistor from its input to b, the
    clocks run as in the deck, and a 0.5 fF capacitor stepped by 1 V with the clock edge is
    planted at VDD/4. The cell itself is left out. Held on, its few hundred ohm on 0.58 pF
    bleed the step away in about 0.2 ns, long before the read-out. Held open, it adds about
    77 fF on b (a run with the clocks held in the hold phase read 0.8665 mV at tt 27 C).
    A 1 Tohm resistor holds the switch open, and the step must read 1.0 mV of either sign
    within 5 % (0.5 fC on 0.5005 pF). A 4 kohm resistor holds it on, the step decays with a
    2 ns time constant, and it must read the decay's value 2 ns after the edge ends, 0.36 mV,
    within 1 %. A read-out at any other time would miss that value."""
    figures = bench(tmp_path, (("plant_in25_ff", plant_ff),), hold_switches_replaced(ohm))
    if ohm > 1e9:
        assert figures["pedestal_mv"] == pytest.approx(math.copysign(1.0, plant_ff), rel=0.05)
    assert figures["pedestal_mv"] == pytest.approx(planted_step_mv(plant_ff, ohm), rel=0.01)
    assert figures["pedestal_in25_mv"] == figures["pedestal_mv"]
    assert figures["pedestal_vin_mv"] == 250
    for name in ("in10", "in75", "in90"):
        assert abs(figures[f"pedestal_{name}_mv"]) < 1e-6


@pytest.mark.parametrize("plant_ff", [1.52, -1.52], ids=["above", "below"])
def test_step_past_limit_reads_past_it(plant_ff, tmp_path):
    """1.52 fC on 0.5 pF steps b by 3.03 mV of either sign, just past the 3 mV limits."""
    figures = bench(tmp_path, (("plant_in75_ff", plant_ff),), hold_switches_replaced(1e12))
    assert abs(figures["pedestal_mv"]) > 3.0
    assert figures["pedestal_mv"] == pytest.approx(planted_step_mv(plant_ff, 1e12), rel=0.01)


@pytest.mark.parametrize("plants, want_mv, want_vin_mv", [
    ((("plant_in10_ff", 0.6), ("plant_in90_ff", -0.5)), 1.2, 100),
    ((("plant_in25_ff", -0.6), ("plant_in75_ff", 0.5)), -1.2, 250),
    ((("plant_in75_ff", 0.6), ("plant_in10_ff", -0.5)), 1.2, 750),
    ((("plant_in90_ff", -0.6), ("plant_in25_ff", 0.5)), -1.2, 900),
], ids=["in10_over_in90", "in25_over_in75", "in75_over_in10", "in90_over_in25"])
def test_largest_step_is_picked_with_its_sign(plants, want_mv, want_vin_mv, tmp_path):
    """Each input in turn holds the larger step, with the smaller of the other sign at an input
    read before or after it; the figure is the larger, its sign kept."""
    figures = bench(tmp_path, plants, hold_switches_replaced(1e12))
    assert figures["pedestal_mv"] == pytest.approx(want_mv, rel=0.01)
    assert figures["pedestal_vin_mv"] == want_vin_mv


def test_switch_holds_after_the_edge(base, tmp_path):
    """Before the edge b sits at its input, and a 100 mV input step 0.5 ns after the edge ends
    leaves b where it was held, so the step at VDD/4, read against the input, falls by
    100 mV. Clocks that left the switch on would let b follow its input."""
    good = "Vin25  a25  0    {vdd / 4}"
    bad = ("Vin25  a25  0    pwl(0 {vdd / 4} {tstart + tedge + 0.5n} {vdd / 4}"
           " {tstart + tedge + 0.6n} {vdd / 4 + 0.1})")
    text = DECK.read_text()
    assert text.count(good) == 1
    stepped = with_header(text.replace(good, bad), *built_spices(ROOT, [CELL]))
    output = run_deck(stepped, tmp_path)
    want_mv = base["pedestal_in25_mv"] - 100
    assert abs(figure(output, "dv25_start")) < 1e-6
    assert figure(output, "pedestal_in25_mv") == pytest.approx(want_mv, abs=1)


def test_step_settles_in_the_time_step(base, tmp_path):
    """At tt 27 C the step at each input is within 1 % (or 5 uV) of a run with half the
    deck's largest time step and a ten times tighter relative tolerance."""
    text, count = re.subn(r"^tran 1p \$&tstop 0 2p$", "option reltol = 1e-4\ntran 1p $&tstop 0 1p",
                          DECK.read_text(), flags=re.M)
    assert count == 1
    fine = bench(tmp_path, text=text)
    for name in INPUTS:
        key = f"pedestal_{name}_mv"
        assert base[key] == pytest.approx(fine[key], rel=0.01, abs=0.005), key


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_cell_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench(tmp_path, cell="tgate_nokit")


@pytest.mark.parametrize("kept", ["ron_ohm", "pedestal_mv"])
def test_deck_without_figure_line_raises(kept, tmp_path):
    text = DECK.read_text()
    assert text.count("print ron_ohm pedestal_mv\n") == 1
    with pytest.raises(ValueError):
        bench(tmp_path, text=text.replace("print ron_ohm pedestal_mv\n", f"print {kept}\n"))


@pytest.mark.parametrize("good, bad", [
    ("Ch25   b25  0    {chold}", "Ch25   b25  0    {cholds}"),
    ("Vin75  a75  0    {3 * vdd / 4}", "Vin75  a75  0"),
    ("dc vin 0 $&band $&vstep", "dc vim 0 $&band $&vstep"),
    ("let dv75 = v(b75) - v(a75)", "let dv75 = v(b76) - v(a75)"),
    ("meas tran dv90_end   find dv90 at=$&tend", "meas tran dv90_end   find dv90 at=$&tstop2"),
], ids=["undefined_parameter", "source_without_value", "unknown_swept_source", "unknown_vector",
        "unknown_time"])
def test_garbled_deck_raises(good, bad, tmp_path):
    text = DECK.read_text()
    assert text.count(good) == 1
    with pytest.raises(RuntimeError):
        bench(tmp_path, text=text.replace(good, bad))


def test_plants_are_off_in_the_deck():
    """signoff runs the deck as it stands, so every planted capacitor must default to 0."""
    for name in INPUTS:
        set_param(DECK.read_text(), f"plant_{name}_ff", 0)


def test_missing_parameter_line_raises(tmp_path):
    with pytest.raises(ValueError):
        bench(tmp_path, (("plant_in50_ff", 1),))


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

def test_dummies_cut_the_step(base, tmp_path):
    """The cell with its dummy fingers deleted from the netlist steps at least ten times as far
    at every input. Its steps have the signs of the charge that the switch lets go of, electrons
    from the nfet below mid-rail and holes from the pfet above it, so b falls at VDD/10 and
    VDD/4 and rises at 3 VDD/4 and 9 VDD/10."""
    netlist = built_spices(ROOT, [CELL])[0].read_text()
    bare = "\n".join(line for line in netlist.splitlines() if not line.startswith("XD"))
    assert bare.count("\n") < netlist.count("\n")
    (tmp_path / "bare.spice").write_text(bare + "\n")
    output = run_deck(with_header(DECK.read_text(), tmp_path / "bare.spice"), tmp_path / "run")
    for name, sign in (("in10", -1), ("in25", -1), ("in75", 1), ("in90", 1)):
        key = f"pedestal_{name}_mv"
        assert figure(output, key) * sign > 10 * abs(base[key]), key
