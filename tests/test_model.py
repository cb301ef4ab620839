"""Tests of the behavioural model (tapir/model.py) and its block runner."""

import math

import numpy as np
import pytest

from tapir import blocks, model

TOP_TEXT = ".subckt tapir_core VDD VSS\n.ends\n"
R = 0.9


def ideal_cells(bit5_units=1.0, replica_units=32):
    """A 5 + 5 split DAC of ideal 4 x 4 um units, bridge 32/31 of a unit, no
    parasitics: binary weights exactly. bit5_units scales bit 5's unit (on TOP).
    TOPR, the comparator's other input, holds replica_units units to VSS."""
    lines = [".subckt tapir_cdac VIN VREFB TOP TOPR VDD VSS"]
    k = 0
    for bit, n in ((9, 16), (8, 8), (7, 4), (6, 2)):
        for _ in range(n):
            lines.append(f"X{k} TOP p{bit} sky130_fd_pr__cap_mim_m3_1 l=4 w=4")
            k += 1
    lines.append(f"X{k} TOP p5 sky130_fd_pr__cap_mim_m3_1 l=4 w={4 * bit5_units!r}")
    k += 1
    for bit, n in ((4, 16), (3, 8), (2, 4), (1, 2), (0, 1)):
        for _ in range(n):
            lines.append(f"X{k} ltop p{bit} sky130_fd_pr__cap_mim_m3_1 l=4 w=4")
            k += 1
    lines.append(f"X{k} ltop pt sky130_fd_pr__cap_mim_m3_1 l=4 w=4")
    lines.append(f"X{k + 1} ltop TOP sky130_fd_pr__cap_mim_m3_1 l=4 w={4 * 32 / 31!r}")
    for i in range(replica_units):
        lines.append(f"XR{i} TOPR VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4")
    return "\n".join(lines + [".ends"]) + "\n"


def params(**kw):
    # cu at 4 x 4 and 4 x that at 8 x 8: no edge growth, C proportional to area
    p = dict(vdd=1.8, temp_c=25.0, fsample=100e3, cu_ff=32.0, c8_ff=128.0, a_c=4.7e-3,
             cmp_cin_ff=150.0, cmp_cx_ff=0.0, cmp_cinn_ff=150.0, ped_v=0.0, offset_v=0.0, noise_v=0.0, h_v_per_c=[0.0],
             ron_mux_ohm=1000.0, tau_plate_s=0.3e-9, rs_ohm=10e3, cpin_f=2e-12)
    p.update(kw)
    return p


def ideal_codes(v):
    return np.clip(np.floor(1024 * np.asarray(v) / R), 0, 1023).astype(int)


def sar(x, weights):
    """Plain successive approximation on weights (units at TOP): keep a trial
    bit while the trial's weight sum is not above x."""
    code, acc = 0, 0.0
    for i, w in enumerate(weights):
        if acc + w <= x:
            acc += w
            code |= 1 << (9 - i)
    return code


def test_ideal_dac_gives_ideal_codes_on_a_ramp():
    ch = model.channel(params(), ideal_cells(), TOP_TEXT, noise=False)
    k = np.arange(1024)
    v = np.concatenate([(k + 0.5) * R / 1024, (k + 0.02) * R / 1024, (k + 0.98) * R / 1024])
    assert np.array_equal(ch.convert(v, R), ideal_codes(v))


def test_one_bit_weight_error_moves_exactly_its_codes():
    e = 0.6                                   # bit 5 is 1.6 units: 51.2 LSB for 32
    ch = model.channel(params(), ideal_cells(1 + e), TOP_TEXT, noise=False)
    v = (np.arange(4096) + 0.37) * R / 4096
    got = ch.convert(v, R)
    # weights in units at TOP; the LSB side is one unit through the bridge
    w = [16, 8, 4, 2, 1 + e, 1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32]
    total = 32 + e
    want = np.array([sar(x / R * total, w) for x in v])
    assert np.array_equal(got, want)
    moved = want != ideal_codes(v)
    assert moved.sum() > 100 and (~moved).sum() > 100


def test_sndr_of_an_ideal_10_bit_quantiser():
    ch = model.channel(params(), ideal_cells(), TOP_TEXT, noise=False)
    vin, _ = model.coherent_sine(R)
    expect = 6.02 * 10 + 1.76 - 0.5
    assert abs(model.sndr_db(ch.convert(vin, R), model.CYCLES) - expect) < 0.2
    assert abs(model.sndr_db(ideal_codes(vin), model.CYCLES) - expect) < 0.2


def test_sndr_falls_with_noise_as_the_powers_add():
    lsb = R / 1024
    sigma = 0.5 * lsb                          # noise power 3x the quantisation's
    ch = model.channel(params(noise_v=sigma), ideal_cells(), TOP_TEXT, noise=True)
    ch.rng = np.random.default_rng(5)
    # comparator noise at TOP is attenuated from the input by the input gain
    gin = ch.net.input_gain()
    ch.noise_v = sigma * gin
    ch_ktc = ch.ktc_sigma()
    vin, _ = model.coherent_sine(R)
    got = model.sndr_db(ch.convert(vin, R), model.CYCLES)
    q2 = lsb ** 2 / 12
    n2 = q2 + sigma ** 2 + (ch_ktc / gin) ** 2
    expect = 6.02 * 10 + 1.76 - 0.5 - 10 * math.log10(n2 / q2)
    assert abs(got - expect) < 0.6


def test_ktc_of_two_single_capacitors():
    """TOP and TOPR each sample kT/C; the comparator sees their difference."""
    cells = (".subckt tapir_cdac VIN VREFB TOP TOPR VDD VSS\n"
             "X0 TOP p9 sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n"
             "X1 ltop p4 sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n"
             "X2 TOPR VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n.ends\n")
    ch = model.channel(params(cmp_cin_ff=968.0, cmp_cinn_ff=1068.0, temp_c=85.0), cells,
                       TOP_TEXT, noise=False)
    # 32 fF unit + 968 fF; 128 fF + INN's 1068 fF (the offset trim's capacitors on INN)
    c_top, c_topr = 1000e-15, 1196e-15
    expect = math.sqrt(model.K_BOLTZMANN * 358.15 * (1 / c_top + 1 / c_topr))
    assert ch.ktc_sigma() == pytest.approx(expect, rel=1e-6)


def test_a_core_without_topr_fails():
    cells = ideal_cells(replica_units=0)
    with pytest.raises(model.ModelError, match="TOPR"):
        model.channel(params(), cells.replace("TOPR ", ""), TOP_TEXT)


def test_a_coupling_from_top_to_topr_changes_no_code():
    """A capacitor between TOP and TOPR scales TOP - TOPR alike for every trial: the
    balance point, and so every code, stays where it was."""
    v = (np.arange(1024) + 0.5) * R / 1024
    cells = ideal_cells().replace(".ends", "C1 TOP TOPR 20f\n.ends")
    ch = model.channel(params(), cells, TOP_TEXT, noise=False)
    assert np.all(ch.convert(v, R) == ideal_codes(v))


def test_offset_and_pedestal_move_codes_each_way():
    """OUT = 1 (drop) when TOP - TOPR > Vos: an offset above zero keeps more bits,
    one below drops more; a pedestal lifts TOP and drops more."""
    v = (np.arange(1024) + 0.5) * R / 1024
    lsb_top = R / 1024 * model.channel(params(), ideal_cells(), TOP_TEXT).net.input_gain()
    ideal = ideal_codes(v)[1:-1]
    for kw, shift in ((dict(offset_v=0.75 * lsb_top), +1), (dict(offset_v=-0.75 * lsb_top), -1),
                      (dict(ped_v=0.75 * lsb_top), -1), (dict(ped_v=-0.75 * lsb_top), +1)):
        ch = model.channel(params(**kw), ideal_cells(), TOP_TEXT, noise=False)
        assert np.all(ch.convert(v, R)[1:-1] == ideal + shift), kw


def test_reference_droop_at_decisions_raises_codes():
    """REFOUT low at a decision lowers the plates on it, so TOP falls against TOPR
    (held from the sampling instant) and more trials are kept."""
    v = (np.arange(2048) + 0.3) * R / 2048
    # -2e9 V/C: 0.36 pC drawn leaves 0.72 mV at the decision
    ch = model.channel(params(h_v_per_c=[-2e9]), ideal_cells(), TOP_TEXT, noise=False)
    got = ch.convert(v, R)
    assert np.all(got >= ideal_codes(v)) and np.any(got > ideal_codes(v))


@pytest.mark.parametrize("key", model.PARAMS)
def test_a_missing_parameter_fails(key):
    p = params()
    del p[key]
    with pytest.raises(model.ModelError, match=key):
        model.channel(p, ideal_cells(), TOP_TEXT)


@pytest.mark.parametrize("bad", [float("nan"), "0.5x", None, [], -1.0])
def test_a_garbled_parameter_fails(bad):
    with pytest.raises((model.ModelError, ValueError, TypeError)):
        model.channel(params(cu_ff=bad), ideal_cells(), TOP_TEXT)


def test_a_netlist_without_the_core_or_its_units_fails():
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.channel(params(), ".subckt other A B\n.ends\n", TOP_TEXT)
    with pytest.raises(model.ModelError, match="no MIM"):
        model.channel(params(), ".subckt tapir_cdac TOP\nC1 TOP VSS 1f\n.ends\n", TOP_TEXT)
    with pytest.raises(model.ModelError, match="garbled"):
        model.dac_branches(".subckt tapir_cdac TOP\nC1 TOP VSS\n.ends\n")


def test_mim_law_from_two_sizes():
    m = model.Mim.from_runs(34.445, 132.845, 4.7e-3)
    assert m.dw == pytest.approx(0.15, abs=0.01)
    assert m.cap(4, 4) * 1e15 == pytest.approx(34.445, rel=1e-9)
    assert m.sigma(4, 4) == pytest.approx(4.7e-3 / (4 + m.dw), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.Mim.from_runs(34.4, 30.0, 4.7e-3)


def test_mismatch_is_fixed_by_its_seed():
    a = model.channel(params(), ideal_cells(), TOP_TEXT, mismatch_seed=3).net.g
    b = model.channel(params(), ideal_cells(), TOP_TEXT, mismatch_seed=3).net.g
    c = model.channel(params(), ideal_cells(), TOP_TEXT, mismatch_seed=4).net.g
    assert np.array_equal(a, b) and not np.array_equal(a, c)


def test_code_density_finds_a_missing_code():
    codes = np.repeat(np.arange(1024), 50)
    dnl, inl = model.code_density(codes)
    assert np.abs(dnl).max() < 1e-12 and np.abs(inl).max() < 1e-9
    codes = codes[codes != 300]
    dnl, _ = model.code_density(codes)
    assert dnl[300 - 1] == pytest.approx(-1.0, abs=0.01)


def test_sndr_needs_a_signal_and_a_record():
    with pytest.raises(model.ModelError):
        model.sndr_db(np.zeros(4096), 1663)
    with pytest.raises(model.ModelError):
        model.sndr_db([1, 2, 3], 1)
    with pytest.raises(model.ModelError):
        model.coherent_sine(R, n=4096, cycles=1024)


def test_spice_numbers():
    assert model.spice_number("8f") == pytest.approx(8e-15)
    assert model.spice_number("1.41464e-14") == pytest.approx(1.41464e-14)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(model.ModelError):
        model.spice_number("f8")


def test_block_deck_composition(tmp_path):
    deck = "title\n.param wb=4.105\nX1 a 0 cap W={wb}\n.include $ROOT/benches/missing.inc\n"
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.compose(deck, "h.spice", "c.spice")
    text = blocks.compose("title\n.param wb=4.105\nR1 a $ROOT 1\n", "h.spice", "c.spice", {"wb": 5})
    assert text.splitlines()[:3] == ["title", ".include h.spice", ".include c.spice"]
    assert ".param wb=5" in text and "$ROOT" not in text
    with pytest.raises(blocks.BlockError, match="no .param"):
        blocks.compose("title\nR1 a b 1\n", "h", "c", {"wb": 5})
    assert blocks.parse_figures("x = 1.5\ny = abc\n z = -2e-3 \n") == {"x": 1.5, "z": -2e-3}
    with pytest.raises(blocks.BlockError, match="no file"):
        blocks.run_text("t\n", "n", tmp_path, str(tmp_path / "nohdr"), str(tmp_path / "nonet"))


def test_comparator_coupling_lowers_the_gain_but_moves_no_code():
    """The part of the comparator's input capacitance between INP and INN moves TOPR
    with TOP: less of a trial reaches the comparator, the balance stays put."""
    v = (np.arange(1024) + 0.5) * R / 1024
    plain = model.channel(params(), ideal_cells(), TOP_TEXT, noise=False)
    coupled = model.channel(params(cmp_cx_ff=80.0), ideal_cells(), TOP_TEXT, noise=False)
    assert coupled.net.input_gain() < 0.97 * plain.net.input_gain()
    assert np.all(coupled.convert(v, R) == ideal_codes(v))


@pytest.mark.parametrize("cx", [150.0, -1.0])
def test_a_coupling_not_inside_the_input_capacitance_fails(cx):
    with pytest.raises(model.ModelError):
        model.channel(params(cmp_cx_ff=cx), ideal_cells(), TOP_TEXT)
