"""Loop model tests."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lorset.model import (Controls, Parameters, Plant, TrimTable, bandwidth_and_peaking, closed_loop,
                          jitter_by_source, phase_noise, propose_trim, read_reset_trims, read_trim_table,
                          relative_gain, trimmed_loop, vtune_for_offset, with_oscillator_noise)

CASES = Path(__file__).parent / "cases"


def locked_plant(error):
    """A plant in the band nearest 6.0 GHz, vtune at lock, sampling `error` after the crossing."""
    parameters = Parameters.nominal()
    band = 15
    vtune = 0.6 + (6.0e9 - parameters.frequency(band, 0.6)) / 100e6
    for _ in range(20):
        vtune -= (parameters.frequency(band, vtune) - 6.0e9) / parameters.kvco(vtune)
    plant = Plant(parameters, seed=1)
    plant.vtune_v = vtune
    plant.time_error_s = error
    return plant, Controls(band=band, trim=8, ss_en=True, preset_en=False, fll_clear=False), vtune


@pytest.mark.parametrize("error", [20e-12, -20e-12])
def test_settles_from_either_side(error):
    print(f"model from {error * 1e12:+.0f} ps")
    plant, controls, lock_vtune = locked_plant(error)
    cycles = [plant.step(controls) for _ in range(600)]
    errors = np.array([cycle.time_error_s for cycle in cycles])
    vtunes = np.array([cycle.vtune_v for cycle in cycles])

    # A late sampling instant means a fast tank, so vtune must first fall
    first_move = vtunes[3] - lock_vtune
    assert math.copysign(1, first_move) == -math.copysign(1, error)
    assert abs(errors[1]) < abs(errors[0])
    assert np.max(np.abs(errors[-5:])) < 0.2e-12


def test_div_edges_follow_the_tank():
    print("div edges at 6.03 GHz")
    parameters = Parameters.nominal()
    plant = Plant(parameters, seed=4)
    controls = Controls(band=15, trim=8)
    plant.step(controls)
    plant.frequency_offset_hz = 6.03e9 - plant.frequency_hz
    times, falls = [], []
    for cycle in range(40):
        result = plant.step(controls)
        times += [cycle * 5e-9 + t for t in result.div_rising]
        falls += [cycle * 5e-9 + t for t in result.div_falling]
    periods = np.diff(times)
    assert periods == pytest.approx(30 / 6.03e9, rel=1e-6)
    high = np.array(falls[-10:]) - np.array([t for t in times if t < falls[-1]][-10:])
    assert high == pytest.approx(12 / 6.03e9, rel=1e-6)


def test_acquire_pulls_a_slow_tank_up():
    print("acquire from 20 MHz below")
    parameters = Parameters.nominal()
    plant = Plant(parameters, seed=2)
    controls = Controls(band=15, trim=8)
    plant.step(controls)
    plant.frequency_offset_hz = 6.0e9 - 20e6 - plant.frequency_hz
    start = plant.vtune_v
    acquire = Controls(band=15, trim=8, fll_en=True, preset_en=False, fll_clear=False)
    cycles = [plant.step(acquire) for _ in range(400)]
    assert cycles[20].vtune_v > start
    assert abs(cycles[-1].frequency_hz - 6.0e9) < 1e6
    assert not any(cycle.fll_flag for cycle in cycles)


def test_guard_flags_only_outside_dead_zone():
    print("guard with 0.3 MHz and 40 MHz of error")
    parameters = Parameters.nominal()
    for offset, flagged in ((0.3e6, False), (40e6, True)):
        plant, controls, _ = locked_plant(0.0)

        # Line div up with pfd_ref first, as acquire leaves it
        acquire = dataclasses.replace(controls, ss_en=False, fll_en=True)
        for _ in range(400):
            plant.step(acquire)
        plant.frequency_offset_hz = offset
        guard = dataclasses.replace(acquire, dz_en=True)
        cycles = [plant.step(guard) for _ in range(20)]
        assert any(cycle.fll_flag for cycle in cycles) == flagged
    assert parameters.dead_zone_late_s == pytest.approx(0.42e-9)


def test_second_order_loop_gives_textbook_bandwidth_and_peaking():
    print("second-order loop against its textbook response")
    parameters = dataclasses.replace(Parameters.nominal(), filter_c2_f=27e-16,
                                     filter_r_ohm=7e3)
    charge_gain = -parameters.detector_gain(8)
    kvco = parameters.kvco(0.6)
    scale = charge_gain * kvco / (parameters.period_s * parameters.target_hz)
    natural = math.sqrt(scale / parameters.filter_c1_f)
    damping = scale * parameters.filter_r_ohm / (2 * natural)
    assert 0.3 < damping < 0.8
    bandwidth = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    peak = natural ** 2 * (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    magnitude = (natural ** 4 + 4 * damping ** 2 * natural ** 2 * peak) / (
        (natural ** 2 - peak) ** 2 + 4 * damping ** 2 * natural ** 2 * peak)
    found, peaking = bandwidth_and_peaking(parameters, 8)
    assert found == pytest.approx(bandwidth / (2 * math.pi), rel=0.02)
    assert peaking == pytest.approx(10 * math.log10(magnitude), abs=0.1)


def test_nominal_loop_matches_the_plan():
    print("nominal loop at trim 8")
    bandwidth, peaking = bandwidth_and_peaking(Parameters.nominal(), 8)
    assert 3.0e6 < bandwidth < 3.6e6
    assert 0.6 < peaking < 1.0
    assert relative_gain(Parameters.nominal(), 12) == pytest.approx(1.25)
    low = abs(closed_loop(Parameters.nominal(), [1e4], 8)[0])
    assert low == pytest.approx(1.0, abs=1e-3)


def test_unstable_loop_is_refused():
    print("loop with a hundredfold gain")
    parameters = dataclasses.replace(Parameters.nominal(), detector_gm_s=[450e-6] * 16)
    with pytest.raises(ValueError, match="unstable"):
        bandwidth_and_peaking(parameters, 8)


def test_trim_table_is_read():
    print("good trim table")
    table = read_trim_table(CASES / "trim_table_good.svh")
    assert table.steps == {-3: -2, -2: -1, -1: 0, 0: 0, 1: 1, 2: 2}
    assert table.step(-3) == -2 and table.step(2) == 2
    assert table.step(7) == 3
    assert table.trim(9, 2) == 11 and table.trim(14, 7) == 15 and table.trim(1, -3) == 0


def test_trim_table_errors(tmp_path):
    print("garbled and missing trim tables")
    with pytest.raises(ValueError, match=r"line 6: cannot read"):
        read_trim_table(CASES / "trim_table_garbled.svh")
    with pytest.raises(ValueError, match="no such trim table"):
        read_trim_table(tmp_path / "absent.svh")
    twice = tmp_path / "twice.svh"
    twice.write_text("case (x)\n  1: trim_step = 1;\n  1: trim_step = 2;\nendcase\n")
    with pytest.raises(ValueError, match="given twice"):
        read_trim_table(twice)
    open_case = tmp_path / "open.svh"
    open_case.write_text("case (x)\n  1: trim_step = 1;\n")
    with pytest.raises(ValueError, match="no endcase"):
        read_trim_table(open_case)
    bare = tmp_path / "bare.svh"
    bare.write_text("case (x)\n  1: trim_step = 1;\nendcase\n")
    with pytest.raises(ValueError, match="no entry for count offset 4"):
        read_trim_table(bare).step(4)


def test_parameters_round_trip(tmp_path):
    print("parameters saved and loaded")
    parameters = Parameters.nominal()
    parameters.notes["run"] = "nominal"
    path = tmp_path / "parameters.json"
    parameters.save(path)
    assert Parameters.load(path) == parameters


def test_parameter_errors(tmp_path):
    print("missing and garbled parameters")
    data = dataclasses.asdict(Parameters.nominal())
    path = tmp_path / "parameters.json"

    del data["filter_c1_f"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="missing parameters filter_c1_f"):
        Parameters.load(path)

    data = dataclasses.asdict(Parameters.nominal())
    data["kvco_typo"] = 1.0
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="unknown parameters kvco_typo"):
        Parameters.load(path)

    data = dataclasses.asdict(Parameters.nominal())
    data["filter_r_ohm"] = "20k"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="filter_r_ohm must be a number"):
        Parameters.load(path)

    data = dataclasses.asdict(Parameters.nominal())
    data["detector_gm_s"] = data["detector_gm_s"][:15]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="detector_gm_s needs one value for each of 16"):
        Parameters.load(path)

    path.write_text('{"corner": "tt",')
    with pytest.raises(ValueError, match="not JSON"):
        Parameters.load(path)
    with pytest.raises(ValueError, match="no such parameter file"):
        Parameters.load(tmp_path / "absent.json")


def test_bad_controls_are_refused():
    print("out-of-range controls")
    plant = Plant(Parameters.nominal())
    with pytest.raises(ValueError, match="band must be a code from 0 to 31"):
        plant.step(Controls(band=32))
    with pytest.raises(ValueError, match="trim must be a code from 0 to 15"):
        plant.step(Controls(trim=-1))
    with pytest.raises(ValueError, match="tail mode must be 0"):
        Plant(Parameters.nominal(), tail_mode=2)


def test_reference_step_is_corrected():
    print("20 ps later reference in lock")
    plant, controls, lock_vtune = locked_plant(0.0)
    before = [plant.step(controls) for _ in range(3)]
    plant.reference_delay_s = 20e-12
    after = [plant.step(controls) for _ in range(10)]
    assert after[0].time_error_s - before[-1].time_error_s == pytest.approx(20e-12, abs=0.3e-12)
    assert after[3].vtune_v < lock_vtune
    assert abs(after[-1].time_error_s) < abs(after[0].time_error_s)
    plant.reference_delay_s = 10e-12
    with pytest.raises(ValueError, match="can only grow"):
        plant.step(controls)


def test_divider_aligns_with_pfd_ref():
    print("divider aligned to pfd_ref")
    parameters = Parameters.nominal()
    plant = Plant(parameters, seed=5)
    controls = Controls(band=15, trim=8)
    plant.step(controls)
    plant.align_divider()
    rising = [edge for _ in range(3) for edge in plant.step(controls).div_rising]
    assert len(rising) == 3
    assert rising[-1] == pytest.approx(parameters.pfd_ref_delay_s, abs=0.5 / 6e9)
    plant.integrator_v = 0.55
    assert plant.integrator_v == 0.55 and plant.vtune_v != 0.55


def test_reset_trims_are_read(tmp_path):
    print("reset trims from the register block")
    assert read_reset_trims(CASES / "registers_reset.sv") == (9, 11)
    with pytest.raises(ValueError, match="no such register file"):
        read_reset_trims(tmp_path / "absent.sv")
    broken = tmp_path / "broken.sv"
    broken.write_text("trim_switched <= 4'd9;\n")
    with pytest.raises(ValueError, match="no reset value for trim_constant"):
        read_reset_trims(broken)
    broken.write_text("trim_switched <= 4'd9;\ntrim_switched <= 4'd7;\ntrim_constant <= 4'd1;\n")
    with pytest.raises(ValueError, match="reset to 9 and to 7"):
        read_reset_trims(broken)


def steep_varactor():
    """Nominal loop with Kvco rising from 50 to 200 MHz/V over the lock window."""
    parameters = Parameters.nominal()
    vtune = parameters.tuning_vtune_v
    tuning = [6.0e9 + 125e6 * (v - 0.6) + 156.25e6 * (v - 0.6) ** 2 for v in vtune]
    return dataclasses.replace(parameters, tuning_switched_hz=tuning, tuning_constant_hz=list(tuning))


def test_trim_follows_tuning_gain():
    print("trim table for a varactor whose gain rises with vtune")
    parameters = steep_varactor()
    steps, reset_switched, reset_constant = propose_trim(parameters)
    assert reset_switched == reset_constant
    low_vtune = vtune_for_offset(parameters, 1)
    high_vtune = vtune_for_offset(parameters, -3)
    assert parameters.kvco(low_vtune) < parameters.kvco(high_vtune)
    assert steps[1] > 0 > steps[-3]
    rows = trimmed_loop(parameters, TrimTable(steps, 0), {0: reset_switched, 1: reset_constant})
    assert all(2e6 < row[4] < 6e6 and row[5] < 1.5 and 0.6 < row[6] < 1.65 for row in rows)
    flat = trimmed_loop(parameters, TrimTable({}, 0), {0: 8, 1: 8})
    assert max(row[6] for row in flat) / min(row[6] for row in flat) > 2


def test_offset_and_vtune_agree():
    print("count offset and lock vtune both ways")
    parameters = Parameters.nominal()
    for offset in (-3, 0, 2):
        vtune = vtune_for_offset(parameters, offset)
        assert parameters.count_offset(vtune) == pytest.approx(offset, abs=1e-6)
    assert vtune_for_offset(parameters, 40) is None


def test_phase_noise_sources_take_their_transfer():
    print("phase noise of each source in band and out of band")
    parameters = Parameters.nominal()
    levels = phase_noise(parameters, [1e4, 1e8], 8)
    reference = 10 * math.log10(levels["reference"][0])
    assert reference == pytest.approx(-140.0 + 20 * math.log10(30), abs=0.2)
    oscillator = 10 * np.log10(levels["oscillator"])
    assert oscillator[0] < -75.0 - 40
    assert oscillator[1] == pytest.approx(-155.0, abs=1.0)
    boltzmann = 1.380649e-23 * parameters.temperature_k
    expected = 2 * boltzmann / parameters.hold_capacitance_f / 0.7 ** 2 / parameters.reference_hz
    assert levels["sampler"][0] == pytest.approx(expected, rel=0.02)
    assert 10 * math.log10(levels["output"][1]) == pytest.approx(-150.0)


def integrate_linear(offsets, level_dbc, low, high, carrier):
    """Rms jitter of a spectrum by the trapezoidal rule on its points, for the tests."""
    level = 10 ** (np.asarray(level_dbc) / 10)
    inside = (offsets >= low) & (offsets <= high)
    return math.sqrt(2 * np.trapezoid(level[inside], offsets[inside])) / (2 * math.pi * carrier)


def test_jitter_shares_add_in_quadrature():
    print("jitter by source of the nominal loop")
    shares = jitter_by_source(Parameters.nominal(), 8, 0, 0.6, integrate_linear, points=2001)
    parts = [value for name, value in shares.items() if name != "total"]
    assert shares["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-3)
    assert 50e-15 < shares["oscillator"] < 80e-15
    assert shares["output"] == pytest.approx(math.sqrt(2 * 1e-15 * (1e8 - 1e4)) / (2 * math.pi * 6e9), rel=1e-3)


def test_oscillator_noise_is_replaced_on_new_offsets():
    print("noise tables moved to the estimate's offsets")
    offsets = [1e3 * 10 ** (step / 2) for step in range(11)]
    switched = [-60.0 - 10 * step for step in range(11)]
    moved = with_oscillator_noise(Parameters.nominal(), offsets, switched, [level + 4 for level in switched])
    assert moved.noise_offset_hz == offsets
    assert moved.vco_constant_dbc[3] == switched[3] + 4
    assert moved.reference_dbc[offsets.index(1e5)] == pytest.approx(-150.0)
    with pytest.raises(ValueError, match="vco_switched_dbc has 2 values"):
        with_oscillator_noise(Parameters.nominal(), offsets, switched[:2], switched)
