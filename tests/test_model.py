# ==========================================================================
# test_model.py - behavioural loop against closed forms
# ==========================================================================
from dataclasses import replace

import numpy as np
import pytest

from plasd2.model import (Integrator, ModelError, Modulator, Run,
                          coherent_frequency, ideal_parameters, integrator_peaks,
                          run, side_peaks, tone, with_gain)
from plasd2.spectrum import sndr_db


def low_gain(parameters, gain):
    return replace(parameters, int1=with_gain(parameters.int1, gain),
                   int2=with_gain(parameters.int2, gain))


# --------------------------------------------------------------------------
# Integrator update
# --------------------------------------------------------------------------
@pytest.mark.parametrize("v, u, dac", [(0.0, 0.3, 1.25), (0.4, -0.2, -1.25),
                                       (-0.9, 0.8, -1.25), (1.6, 0.5, -1.25)])
def test_constant_gain_gives_leak_and_gain_error(v, u, dac):
    gain, r, rd, rp = 40.0, 0.25, 0.125, 0.3
    integrator = Integrator(r, rd, parasitic_ratio=rp,
                            output_v=(-1.0, 1.0), error_v=(-1 / gain, 1 / gain))
    closed_form = (v * (1 + (1 + rp) / gain) + r * u - rd * dac) / (1 + (1 + r + rp) / gain)
    assert integrator.settle(v, u, dac) == pytest.approx(closed_form, abs=1e-12)


def test_ideal_integrator_adds_charge():
    integrator = Integrator(0.25, 0.125)
    assert integrator.settle(0.1, 0.4, 1.25) == pytest.approx(0.1 + 0.1 - 0.15625, abs=1e-15)


def test_table_output_balances_the_charge():
    # gain of 1000 near zero, falling to 20 beyond 0.6 V
    output_v = (-1.2, -0.6, -0.2, 0.0, 0.2, 0.6, 1.2)
    error_v = (-0.0347, -0.0047, -0.0002, 0.0, 0.0002, 0.0047, 0.0347)
    r, rd, rp = 0.25, 0.25, 0.15
    integrator = Integrator(r, rd, parasitic_ratio=rp, output_v=output_v, error_v=error_v)

    for v, u, dac in [(0.5, 0.9, -1.25), (-0.3, -0.7, 1.25), (0.05, 0.0, 1.25)]:
        settled = integrator.settle(v, u, dac)
        assert -1.2 < settled < 1.2
        left = settled + (1 + r + rp) * np.interp(settled, output_v, error_v)
        right = v + (1 + rp) * np.interp(v, output_v, error_v) + r * u - rd * dac
        assert left == pytest.approx(right, abs=1e-12)


def test_half_settling_halves_the_step():
    full = Integrator(0.25, 0.25)
    half = replace(full, settling_error=0.5)
    step = full.settle(0.2, 0.5, -1.25) - 0.2
    assert step == pytest.approx(0.4375)
    assert half.update(0.2, 0.5, -1.25) == pytest.approx(0.2 + step / 2, abs=1e-15)


def test_bad_tables_are_refused():
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, output_v=(-1.0, 1.0, 0.5), error_v=(0.0, 0.0, 0.0))
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, output_v=(-1.0, 1.0), error_v=(0.0,))
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, output_v=(-1.0, 1.0), error_v=(0.001, 0.003))
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, output_v=(-1.0, 1.0), error_v=(1.0, -1.0))
    with pytest.raises(ModelError):
        Integrator(0.25, 0.25, output_v=(-1.0, 1.0), error_v=(float("nan"), 0.0))


def test_bad_loop_parameters_are_refused():
    ideal = ideal_parameters()
    with pytest.raises(ModelError):
        replace(ideal, input_offset_v=(0.0,) * 63)
    with pytest.raises(ModelError):
        replace(ideal, noise_v=-1e-6)
    with pytest.raises(ModelError):
        Modulator(ideal).step(0.0, code=64)
    with pytest.raises(ModelError):
        run(ideal, [0.0, float("inf")])


# --------------------------------------------------------------------------
# Loop
# --------------------------------------------------------------------------
@pytest.mark.parametrize("xin", [-0.3, 0.0, 0.3])
def test_dc_density_follows_the_ideal(xin):
    count = 4096
    bits = run(ideal_parameters(), [xin] * count).bits
    assert abs(bits.sum() / count - (0.5 + 0.4 * xin)) <= 1 / count


def test_ones_balance_int1_charge():
    # v1[N] = 0.25 (N xin - 1.25 sum(2 d - 1)), so ones = N/2 + 0.4 N xin - 1.6 v1[N]
    count, xin = 3000, 0.9
    record = run(ideal_parameters(), [xin] * count)
    assert record.bits.sum() == pytest.approx(count / 2 + 0.4 * count * xin - 1.6 * record.int1[-1],
                                              abs=1e-9)


def test_bench_window_counts_of_the_ideal_loop():
    # 32 settling cycles, then 128 counted, from zero state
    ones = [run(ideal_parameters(), [xin] * 160).bits[32:].sum() for xin in (0.3, -0.3)]
    assert ones == [79, 49]


def test_lower_gain_lowers_sndr():
    frequency = coherent_frequency(250, 2**16)
    inputs = tone(-3, frequency, 2**16)
    ideal = sndr_db(run(ideal_parameters(), inputs).bits, frequency)
    leaky = sndr_db(run(low_gain(ideal_parameters(), 5.0), inputs).bits, frequency)
    assert ideal > 80
    assert leaky < ideal - 6


def test_seed_repeats_and_noise_changes_the_bits():
    inputs = tone(-3, 250, 4096)
    noisy = replace(ideal_parameters(), noise_v=1e-3)
    quiet = run(ideal_parameters(), inputs, seed=5).bits
    first = run(noisy, inputs, seed=5).bits
    assert np.array_equal(first, run(noisy, inputs, seed=5).bits)
    assert not np.array_equal(first, quiet)
    assert not np.array_equal(first, run(noisy, inputs, seed=6).bits)


def test_trim_code_applies_its_offset():
    offsets = tuple(0.0 if code != 10 else 0.1 for code in range(64))
    parameters = replace(ideal_parameters(), input_offset_v=offsets)
    count = 4096
    assert abs(run(parameters, [0.0] * count, code=10).bits.sum() / count - 0.54) <= 1 / count
    assert run(parameters, [0.0] * count, code=11).bits.sum() == count // 2


def test_comparator_offset_moves_the_first_decision():
    shifted = replace(ideal_parameters(), comparator_offset_v=-0.01)
    assert Modulator(ideal_parameters()).step(0.0) == 0
    assert Modulator(shifted).step(0.0) == 1


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
def test_tone_level_and_coherent_bin():
    assert np.max(tone(0, 250, 1024)) == pytest.approx(1.0, abs=1e-6)
    assert np.max(tone(-6.0206, 250, 1024)) == pytest.approx(0.5, abs=1e-4)
    assert coherent_frequency(250, 2**16) == 250.0
    assert coherent_frequency(251, 2**16) == 250.0
    with pytest.raises(ModelError):
        coherent_frequency(1.0, 2**16)


# --------------------------------------------------------------------------
# Integrator peaks
# --------------------------------------------------------------------------
def test_side_peaks_in_both_orders():
    assert side_peaks([0.2, -0.6, 0.4]) == (0.2, -0.3)
    assert side_peaks([0.4, -0.6, 0.2]) == (0.2, -0.3)
    assert side_peaks([-0.6, 0.8, -0.2]) == (0.4, -0.3)
    assert side_peaks([-0.2, 0.8, -0.6]) == (0.4, -0.3)
    with pytest.raises(ModelError):
        side_peaks([])


def test_integrator_peaks_per_block():
    bits = np.array([1, 0, 1])
    record = Run(bits, np.array([0.5, -0.1, 0.3]), np.array([-0.2, 0.1, -0.4]))
    assert integrator_peaks(record) == {"int1": (0.25, -0.05), "int2": (0.05, -0.2)}
    record = Run(bits, np.array([0.3, -0.1, 0.5]), np.array([-0.4, 0.1, -0.2]))
    assert integrator_peaks(record) == {"int1": (0.25, -0.05), "int2": (0.05, -0.2)}
