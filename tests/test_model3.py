# ==========================================================================
# test_model3.py - third-order loop, its impairments and block figures
# ==========================================================================
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from plasd2 import benchpost, blocks, partial
from plasd2.bitstream import BitstreamError
from plasd2.model import (NO_RECOVERY, Integrator, ModelError, Modulator, coherent_frequency,
                          ideal_parameters, integrator_peaks, recovery_cycles, run, tone, with_gain)
from plasd2.spectrum import sndr_db

CASES = Path(__file__).resolve().parent / "cases"
SETTLE = 1024


def clipped(parameters, clip_v):
    return replace(parameters, **{name: replace(getattr(parameters, name), clip_v=clip_v)
                                  for name in ("int1", "int2", "int3")})


def tone_sndr(parameters, samples=2 ** 16, seed=1):
    frequency = coherent_frequency(250, samples)
    bits = run(parameters, tone(-3, frequency, SETTLE + samples), seed=seed).bits[SETTLE:]
    return sndr_db(bits, frequency)


# --------------------------------------------------------------------------
# Ideal third-order loop
# --------------------------------------------------------------------------
def test_second_order_stays_the_default():
    ideal = ideal_parameters()
    assert ideal.order == 2 and ideal.int3 is None
    assert ideal.int2.dac_ratio == 0.125
    assert run(ideal, [0.3] * 64).int3 is None


def test_third_order_quantization_noise():
    # 100.3 dB at -3 dBFS without noise (architecture, section 11)
    assert tone_sndr(ideal_parameters(order=3)) == pytest.approx(100.35, abs=0.3)


def test_third_order_with_the_noise_budget():
    # 163 uV per sample is 14.4 uV in band; twice that loses 6 dB
    noisy = replace(ideal_parameters(order=3), noise_v=163e-6)
    assert 90.2 <= tone_sndr(noisy) <= 91.4
    assert tone_sndr(replace(noisy, noise_v=326e-6)) < 86.5


@pytest.mark.parametrize("xin, density", [(0.5, 0.7), (-0.5, 0.3), (0.8, 0.82)])
def test_third_order_dc_density(xin, density):
    count = 8192
    bits = run(ideal_parameters(order=3), [xin] * (SETTLE + count)).bits[SETTLE:]
    assert abs(bits.mean() - density) <= 2 / count


def test_inverted_input_gives_the_complementary_density():
    ideal = ideal_parameters(order=3)
    high = run(ideal, [0.5] * 4096).bits.mean()
    low = run(ideal, [-0.5] * 4096).bits.mean()
    assert high + low == pytest.approx(1.0, abs=2 / 4096)
    assert high == pytest.approx(0.7, abs=2 / 4096)


def test_decision_is_taken_on_int3():
    modulator = Modulator(ideal_parameters(order=3))
    modulator.v2, modulator.v3 = -0.5, 0.01
    assert modulator.step(0.0) == 1
    modulator.v2, modulator.v3 = 0.5, -0.01
    assert modulator.step(0.0) == 0


def test_phase_order_within_a_cycle():
    # int2 takes the int1 of the cycle before, int3 the int2 of the same cycle
    modulator = Modulator(ideal_parameters(order=3))
    modulator.v1, modulator.v2, modulator.v3 = 0.4, 0.2, 0.1
    bit = modulator.step(0.8)
    dac = 1.25 if bit else -1.25
    v2 = 0.2 + 0.25 * 0.4 - 0.25 * dac
    assert modulator.v2 == pytest.approx(v2, abs=1e-15)
    assert modulator.v1 == pytest.approx(0.4 + 0.25 * 0.8 - 0.25 * dac, abs=1e-15)
    assert modulator.v3 == pytest.approx(0.1 + 0.25 * v2 - 0.25 * dac, abs=1e-15)


def test_order_without_int3_is_refused():
    ideal = ideal_parameters(order=3)
    with pytest.raises(ModelError):
        replace(ideal, int3=None)
    with pytest.raises(ModelError):
        replace(ideal_parameters(), order=3)
    with pytest.raises(ModelError):
        ideal_parameters(order=4)


def test_third_order_peaks_name_int3():
    record = run(ideal_parameters(order=3), tone(-3, 250, 8192))
    peaks = integrator_peaks(record)
    assert set(peaks) == {"int1", "int2", "int3"}
    assert 0.2 < peaks["int3"][0] < 0.4


# --------------------------------------------------------------------------
# Clip and overload
# --------------------------------------------------------------------------
def test_clip_stops_the_output_in_both_directions():
    integrator = Integrator(0.25, 0.25, clip_v=1.0)
    assert integrator.update(0.9, 1.0, -1.25) == 1.0
    assert integrator.update(-0.9, -1.0, 1.25) == -1.0
    assert integrator.update(0.1, 0.4, 1.25) == pytest.approx(0.1 + 0.1 - 0.3125, abs=1e-15)
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, clip_v=0.0)


def test_clipped_loop_recovers_from_overload():
    # integrators clipped at 0.9 V per side (design review R31)
    loop = clipped(ideal_parameters(order=3), 1.8)
    record = run(loop, [1.3] * 10000 + [0.5] * 4096)
    assert np.max(np.abs(record.int3)) <= 1.8
    assert recovery_cycles(record.bits[10000:], 0.7) < 200


def test_unclipped_loop_gives_no_recovery():
    record = run(ideal_parameters(order=3), [1.3] * 10000 + [0.5] * 4096)
    assert recovery_cycles(record.bits[10000:], 0.7) == NO_RECOVERY


def test_recovery_counts_the_windows_off_target():
    steady = [1, 1, 1, 0] * 600
    assert recovery_cycles(steady, 0.75) == 0
    # 100 ones or zeros ahead of density 0.75, 3.84 ones of tolerance per window
    assert recovery_cycles([1] * 100 + steady, 0.75) == 88
    assert recovery_cycles([0] * 100 + steady, 0.75) == 95
    assert recovery_cycles(steady + [1] * 1000, 0.75) == NO_RECOVERY
    with pytest.raises(ModelError):
        recovery_cycles([1, 2, 0] * 100, 0.5)


# --------------------------------------------------------------------------
# Memory of ota2's input capacitance
# --------------------------------------------------------------------------
def test_memory_adds_the_carried_charge():
    gain, r, m = 2000.0, 0.25, 0.04
    plain = with_gain(Integrator(r, r), gain)
    shared = replace(plain, memory_ratio=m)
    v, u, dac, carried = 0.3, 0.5, 1.25, 2e-4
    # v' (1 + (1 + r + m) / A) = v (1 + 1 / A) + r u - r dac + m carried
    expected = (v * (1 + 1 / gain) + r * u - r * dac + m * carried) / (1 + (1 + r + m) / gain)
    assert shared.settle(v, u, dac, carried) == pytest.approx(expected, abs=1e-14)
    moved = shared.settle(v, u, dac, carried) - shared.settle(v, u, dac, 0.0)
    assert moved == pytest.approx(m * carried / (1 + (1 + r + m) / gain), rel=1e-9)
    assert plain.settle(v, u, dac, carried) == plain.settle(v, u, dac)


def test_int2_takes_int3_summing_node_voltage():
    gain, r, m = 1000.0, 0.25, 0.05
    ideal = ideal_parameters(order=3)
    int2 = replace(with_gain(ideal.int2, gain), memory_ratio=m)
    loop = replace(ideal, int2=int2, int3=with_gain(ideal.int3, gain))
    modulator = Modulator(loop)
    modulator.v1, modulator.v2, modulator.v3 = 0.2, 0.1, 0.6
    assert modulator.step(0.0) == 1

    # int3 at 0.6 V holds 0.6 mV on its summing node, a charge m e3 into int2
    carried = 0.6 / gain
    expected = (0.1 * (1 + 1 / gain) + r * 0.2 - r * 1.25 + m * carried) / (1 + (1 + r + m) / gain)
    assert modulator.v2 == pytest.approx(expected, abs=1e-14)
    assert modulator.v2 - int2.settle(0.1, 0.2, 1.25) == pytest.approx(
        m * carried / (1 + (1 + r + m) / gain), rel=1e-9)


def test_negative_memory_is_refused():
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, memory_ratio=-0.01)


# --------------------------------------------------------------------------
# Third-order step deck
# --------------------------------------------------------------------------
STEP_LOG = (CASES / "int2_step3.log").read_text()


def test_step_log_gives_the_shared_ratio():
    points = [(-1.0, 1e4), (0.0, 1e4), (1.0, 1e4)]
    for name, settle_ns, phase_ns in (("int2", 1200.0, 1700.0), ("int3", 900.0, 1900.0)):
        ratios = blocks.shared_ratios(STEP_LOG, name, points)
        assert ratios["input_ratio"] == ratios["dac_ratio"] == pytest.approx(0.25, rel=1e-8)
        assert ratios["settling_error"] == pytest.approx(0.0005 ** (phase_ns / settle_ns))


def test_step_log_with_a_missing_or_garbled_line_is_refused():
    points = [(-1.0, 1e4), (0.0, 1e4), (1.0, 1e4)]
    missing = "\n".join(line for line in STEP_LOG.splitlines() if not line.startswith("int3 settle"))
    with pytest.raises(blocks.BlockError):
        blocks.shared_ratios(missing, "int3", points)
    garbled = STEP_LOG.replace("int2 steps -0.16247969", "int2 steps -0.1624x969")
    with pytest.raises(blocks.BlockError):
        blocks.shared_ratios(garbled, "int2", points)
    with pytest.raises(blocks.BlockError):
        blocks.shared_ratios(STEP_LOG + "int2 steps 0.1 0.2\n", "int2", points)
    # decisions in the wrong order give a negative ratio
    swapped = STEP_LOG.replace("int2 steps -0.16247969 0.462442195", "int2 steps 0.462442195 -0.16247969")
    with pytest.raises(blocks.BlockError):
        blocks.shared_ratios(swapped, "int2", points)


def test_second_order_step_lines_keep_their_format():
    log = "steps -0.1 0.3\nsettle 500 phase 1900\n"
    assert blocks.step_lines(log, "int2_step") == (-0.1, 0.3, 500.0, 1900.0)
    with pytest.raises(blocks.BlockError):
        blocks.step_lines(STEP_LOG, "int2_step")


# --------------------------------------------------------------------------
# Transfer decks: clip level, input capacitance, second-order range
# --------------------------------------------------------------------------
def test_clip_level_takes_the_larger_side_in_either_order():
    assert blocks.clip_level("clip 1 2.04\nclip -1 -2.10\n", "t") == pytest.approx(2.10)
    assert blocks.clip_level("clip -1 -1.95\nclip 1 2.20\n", "t") == pytest.approx(2.20)


def test_missing_or_garbled_clip_line_is_refused():
    for text in ("clip 1 2.04\n", "clip 1 2.04\nclip 1 2.05\nclip -1 -2.0\n",
                 "clip 1 2.04\nclip -1 nan\n", "clip 1 -2.04\nclip -1 2.0\n", "clip 1 2.04\nclip -1 -2.0x\n"):
        with pytest.raises(blocks.BlockError):
            blocks.clip_level(text, "t")


def test_input_capacitance_line():
    assert blocks.input_capacitance_f("input_ff 68.2\n", "t") == pytest.approx(68.2e-15)
    for text in ("", "input_ff -3\n", "input_ff 1\ninput_ff 2\n"):
        with pytest.raises(blocks.BlockError):
            blocks.input_capacitance_f(text, "t")


def test_wiring_on_a_net_of_one_subcircuit():
    netlist = (".subckt sampler2 a b sump sumn\ncw_sump sump vss 10f\ncw_sumn sumn vss 10f\n"
               "cw_x a vss 5f\nCw2 b sump 2.5e-15\n.ends sampler2\n"
               ".subckt sampler3 sump\ncw_other sump vss 1p\n.ends\n")
    assert blocks.net_wiring_f(netlist, "sampler2", "sump") == pytest.approx(12.5e-15)
    assert blocks.net_wiring_f(netlist, "sampler3", "sump") == pytest.approx(1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.net_wiring_f(netlist, "sampler4", "sump")


def test_second_order_table_keeps_the_old_range():
    points = [(-1.6, 2e3), (-1.2, 1.3e4), (-0.6, 1.7e4), (0.0, 1.75e4), (0.6, 1.7e4),
              (1.20031, 1.3e4), (1.6, 2e3)]
    assert blocks.second_order_points(points) == points[1:-1]


def test_rest_only_deck_turns_the_clip_search_off(tmp_path, monkeypatch):
    captured = {}
    monkeypatch.setattr(blocks, "simulate", lambda folder, name, text: captured.setdefault(name, text))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    for amplifier in ("ota1", "ota2"):
        text = blocks.bench_deck(tmp_path, f"{amplifier}_transfer", rest_only=True)
        assert "set levels = ( 0 )" in text
        assert "set clip_search = 0" in text and "set clip_search = 1" not in text


def test_third_order_parameters_survive_a_round_trip(tmp_path):
    ideal = ideal_parameters(order=3)
    parameters = replace(ideal, int2=replace(ideal.int2, memory_ratio=0.039, clip_v=2.04),
                         int3=replace(ideal.int3, memory_ratio=0.039, clip_v=2.04), noise_v=1.6e-4)
    blocks.save_parameters(parameters, tmp_path / "parameters.json")
    assert blocks.load_parameters(tmp_path / "parameters.json") == parameters
    blocks.save_parameters(ideal_parameters(), tmp_path / "second.json")
    assert blocks.load_parameters(tmp_path / "second.json") == ideal_parameters()


# --------------------------------------------------------------------------
# Whole-circuit third-order run
# --------------------------------------------------------------------------
def bit_file(path, bits, supply=1.2):
    values = [f"{supply if bit else 0.002:.4f}" for bit in bits]
    path.write_text("\n".join(["bs", f"{supply}", str(len(bits))] + values) + "\n")


def test_mod_dc3_judges_against_the_ideal_third_order_window(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SETTLE", raising=False)
    monkeypatch.setenv("SIGNOFF_ORDER", "1")
    ideal = run(ideal_parameters(order=3), [0.5] * 96).bits[32:].tolist()
    assert sum(ideal) == 45
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1920\n")

    bit_file(tmp_path / "bits.txt", ideal)
    figures = benchpost.mod_dc3(tmp_path, 0.5)
    assert figures["density_error"] == 0.0
    assert figures["ideal_density"] == pytest.approx(45 / 64)
    assert figures["cpu_per_cycle_s"] == pytest.approx(1920 / 96)

    # the stream with its sign swapped
    bit_file(tmp_path / "bits.txt", [1 - bit for bit in ideal])
    assert benchpost.mod_dc3(tmp_path, 0.5)["density_error"] == pytest.approx(26 / 64)

    # two decisions flipped in either direction
    for flipped in ([1 - bit if index in (3, 7) and bit == 1 else bit for index, bit in enumerate(ideal)],
                    [1] * 2 + ideal[2:]):
        bit_file(tmp_path / "bits.txt", flipped)
        error = abs(sum(flipped) - 45) / 64
        assert benchpost.mod_dc3(tmp_path, 0.5)["density_error"] == pytest.approx(error)


def test_mod_dc3_refuses_a_second_order_run_and_a_missing_file(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1920\n")
    bit_file(tmp_path / "bits.txt", [1, 0] * 32)
    monkeypatch.setenv("SIGNOFF_ORDER", "0")
    with pytest.raises(ValueError):
        benchpost.mod_dc3(tmp_path, 0.5)
    monkeypatch.setenv("SIGNOFF_ORDER", "1")
    (tmp_path / "bits.txt").unlink()
    with pytest.raises(OSError):
        benchpost.mod_dc3(tmp_path, 0.5)


def test_mod_dc_gets_cpu_per_cycle(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SETTLE", "32")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3200\n")
    bit_file(tmp_path / "bits.txt", [1, 0, 1, 1] * 32)
    figures = benchpost.mod_dc(tmp_path, 0.3)
    assert figures["cpu_per_cycle_s"] == pytest.approx(3200 / 160)
    assert figures["density_error"] == pytest.approx(abs(0.75 - 0.62))


def test_stopped_run_of_order_high_uses_the_third_order_loop(tmp_path):
    deck = (CASES / "stopped_run" / "run.sp").read_text()
    (tmp_path / "run.sp").write_text(deck.replace(".include cells.spice", ".param order = 1\n.include cells.spice", 1))
    values = partial.deck_parameters(tmp_path / "run.sp")
    assert partial.loop_order(values) == 3
    assert partial.loop_order(partial.deck_parameters(CASES / "stopped_run" / "run.sp")) == 2
    assert partial.benchpost.ideal_loop_density(0.5, 32, 64, order=3) == pytest.approx(45 / 64)
    (tmp_path / "run.sp").write_text(deck.replace(".include cells.spice", ".param order = 2\n.include cells.spice", 1))
    with pytest.raises(BitstreamError):
        partial.deck_parameters(tmp_path / "run.sp")


def test_wide_table_takes_the_clip_search_inside_the_clip():
    log = ("point -1.6 2000\npoint -1.2 12000\npoint 0.0 17000\npoint 1.2 12000\npoint 1.6 2000\n"
           "clip_point 1.8 400\nclip_point 2.0 200\nclip_point 2.2 100\nclip 1 2.05\n"
           "clip_point -1.8 400\nclip_point -2.0 200\nclip_point -2.2 100\nclip -1 -2.05\n")
    points, table = blocks.wide_amplifier(lambda bench: log, "ota2")
    assert len(points) == 5
    assert table["clip_v"] == pytest.approx(2.05)
    assert table["output_v"] == (-2.0, -1.8, -1.6, -1.2, 0.0, 1.2, 1.6, 1.8, 2.0)
    # 0.2 V at a mean 1/A of (1/400 + 1/200) / 2 beyond 1.8 V
    step = table["error_v"][-1] - table["error_v"][-2]
    assert step == pytest.approx(0.2 * (1 / 400 + 1 / 200) / 2)
    with pytest.raises(blocks.BlockError):
        blocks.wide_amplifier(lambda bench: log + "clip_point 1.9\n", "ota2")
