# -----------------------------------------------------------------------------
# test_jitter.py    known answers for the path jitter estimate
# -----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from benches import jitter
from benches.spicetools import MeasurementError

PS = 1e-12
VDD = 1.8


# -----------------------------------------------------------------------------
# Node variance
# -----------------------------------------------------------------------------

def test_white_variance_known_answer():
    # Constant density and sensitivity over kicks 10 ps apart: the samples and their
    # zero ends span 30 ps of full weight, so sigma^2 = (S/2) h^2 30 ps.
    times = np.array([0.0, 10.0, 20.0]) * PS
    white, flicker = jitter.node_variance(times, [5e3] * 3, [2e-24] * 3, [0.0] * 3)
    assert white == pytest.approx(1e-24 * 25e6 * 30 * PS, rel=1e-9)
    assert flicker == 0.0


def test_white_variance_scales_with_density_and_sensitivity_squared():
    times = np.array([0.0, 10.0, 20.0]) * PS
    base, _ = jitter.node_variance(times, [5e3, 8e3, 2e3], [2e-24, 3e-24, 1e-24], [0.0] * 3)
    doubled, _ = jitter.node_variance(times, [1e4, 1.6e4, 4e3], [2e-24, 3e-24, 1e-24], [0.0] * 3)
    denser, _ = jitter.node_variance(times, [5e3, 8e3, 2e3], [4e-24, 6e-24, 2e-24], [0.0] * 3)
    assert doubled == pytest.approx(4 * base)
    assert denser == pytest.approx(2 * base)


def test_flicker_is_coherent_over_the_edge():
    times = np.array([0.0, 10.0, 20.0]) * PS
    _, same = jitter.node_variance(times, [5e3] * 3, [0.0] * 3, [4e-22] * 3)
    assert same == pytest.approx((5e3 * 2e-11 * 30 * PS) ** 2, rel=1e-9)
    # A sensitivity that changes sign across the edge cancels slow noise, never adds
    _, opposed = jitter.node_variance(times, [5e3, 0.0, -5e3], [0.0] * 3, [4e-22] * 3)
    assert opposed == pytest.approx(0.0, abs=1e-40)
    # and the sign of a whole node does not matter
    _, negative = jitter.node_variance(times, [-5e3] * 3, [0.0] * 3, [4e-22] * 3)
    assert negative == pytest.approx(same)


@pytest.mark.parametrize("times, sensitivity", [
    ([0.0], [1.0]),
    ([20e-12, 10e-12, 0.0], [1.0, 1.0, 1.0]),
    ([0.0, 10e-12, 20e-12], [1.0, 1.0]),
])
def test_node_variance_rejects_bad_kicks(times, sensitivity):
    with pytest.raises(ValueError):
        jitter.node_variance(times, sensitivity, [1e-24] * len(sensitivity),
                             [0.0] * len(sensitivity))


def test_node_variance_rejects_negative_noise():
    with pytest.raises(ValueError):
        jitter.node_variance([0.0, 1e-11], [1.0, 1.0], [-1e-24, 1e-24], [0.0, 0.0])


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

def test_block_jitter_known_answer_by_block():
    entries = [("rx_in", 1, 1e-24, 0.0),
               ("coarse_line", 8, 2e-24, 0.5e-24),
               ("coarse_line", 8, 1e-24, 0.0),
               ("output_mirror", 1, 9e-24, 7e-24)]
    rms = jitter.block_jitter(entries)
    assert rms["rx_in"] == pytest.approx(1e-12)
    assert rms["coarse_line"] == pytest.approx(math.sqrt(8 * 2.5e-24 + 8 * 1e-24))
    assert rms["output_mirror"] == pytest.approx(4e-12)
    assert rms["phase_adjuster"] == 0.0 and rms["fine_line"] == 0.0
    assert rms["path"] == pytest.approx(math.sqrt(1e-24 + 28e-24 + 16e-24))


def test_block_jitter_keeps_blocks_apart_in_either_order():
    first = jitter.block_jitter([("rx_in", 1, 4e-24, 0.0), ("fine_line", 1, 1e-24, 0.0)])
    second = jitter.block_jitter([("fine_line", 1, 1e-24, 0.0), ("rx_in", 1, 4e-24, 0.0)])
    assert first == second
    assert first["rx_in"] == pytest.approx(2e-12)
    assert first["fine_line"] == pytest.approx(1e-12)


@pytest.mark.parametrize("entry", [("receiver", 1, 1e-24, 0.0), ("rx_in", 0, 1e-24, 0.0),
                                   ("rx_in", 1, -1e-24, 0.0), ("rx_in", 1, 0.0, -1e-24)])
def test_block_jitter_rejects_bad_entries(entry):
    with pytest.raises(MeasurementError):
        jitter.block_jitter([entry])


# -----------------------------------------------------------------------------
# Noise spectra
# -----------------------------------------------------------------------------

def spectrum(white, coefficient):
    frequencies = np.geomspace(jitter.NOISE_START, jitter.NOISE_STOP, 7)
    return frequencies, white + coefficient / frequencies


def test_split_density_known_answer():
    frequencies, density = spectrum(4e-24, 2e-17)
    white, flicker = jitter.split_density(frequencies, density, 1e6, 1e9)
    assert white == pytest.approx(4e-24 + 2e-27)
    assert flicker == pytest.approx(2e-17 * math.log(1e3), rel=0.02)


def test_split_density_catches_a_doubled_coefficient():
    frequencies, density = spectrum(4e-24, 2e-17)
    _, single = jitter.split_density(frequencies, density, 1e6, 1e9)
    _, double = jitter.split_density(*spectrum(4e-24, 4e-17), 1e6, 1e9)
    assert double / single == pytest.approx(2, rel=0.01)


def test_split_density_rejects_a_band_outside_the_sweep():
    with pytest.raises(ValueError):
        jitter.split_density(*spectrum(4e-24, 2e-17), 1e3, 1e9)


def write_noise(path, amplitudes):
    frequencies = np.geomspace(jitter.NOISE_START, jitter.NOISE_STOP, 7)
    rows = [f"{f:.8e} {a:.8e}" for row in amplitudes for f, a in zip(frequencies, row)]
    path.write_text("\n".join(rows) + "\n")


def test_read_noise_squares_the_amplitude(tmp_path):
    write_noise(tmp_path / "noise.txt", [[2e-12] * 7, [3e-12] * 7])
    frequencies, densities = jitter.read_noise(tmp_path / "noise.txt", 2)
    assert frequencies[0] == pytest.approx(jitter.NOISE_START)
    assert densities[0] == pytest.approx(np.full(7, 4e-24))
    assert densities[1] == pytest.approx(np.full(7, 9e-24))


def test_read_noise_fails_on_missing_short_or_garbled_output(tmp_path):
    with pytest.raises(MeasurementError):
        jitter.read_noise(tmp_path / "noise.txt", 1)
    write_noise(tmp_path / "noise.txt", [[2e-12] * 7])
    with pytest.raises(MeasurementError):
        jitter.read_noise(tmp_path / "noise.txt", 2)
    (tmp_path / "noise.txt").write_text("1e4 nan-ish\n")
    with pytest.raises(MeasurementError):
        jitter.read_noise(tmp_path / "noise.txt", 1)
    write_noise(tmp_path / "noise.txt", [[0.0] * 7])
    with pytest.raises(MeasurementError):
        jitter.read_noise(tmp_path / "noise.txt", 1)


# -----------------------------------------------------------------------------
# Edges and kicks
# -----------------------------------------------------------------------------

def ramp(time, start, width, rising=True):
    value = np.clip((time - start) / width, 0, 1) * VDD
    return value if rising else VDD - value


def test_level_time_on_rising_and_falling_edges():
    time = np.linspace(0, 400e-12, 401)
    up = ramp(time, 100e-12, 100e-12)
    down = ramp(time, 100e-12, 100e-12, rising=False)
    assert jitter.level_time(time, up, 150e-12, 1.0, 0.2, VDD) == pytest.approx(120e-12)
    assert jitter.level_time(time, up, 150e-12, 1.0, 0.8, VDD) == pytest.approx(180e-12)
    assert jitter.level_time(time, down, 150e-12, -1.0, 0.2, VDD) == pytest.approx(120e-12)
    with pytest.raises(MeasurementError):
        jitter.level_time(time, up, 150e-12, -1.0, 0.2, VDD)


def test_follow_edge_takes_the_first_crossing_after_its_driver():
    nodes = [jitter.Node("a", "rx_in", "clki", 1), jitter.Node("b", "rx_in", "a", 1)]
    crossings = {"a": (np.array([50e-12, 300e-12, 900e-12]), np.array([1.0, -1.0, 1.0])),
                 "b": (np.array([100e-12, 350e-12]), np.array([-1.0, 1.0]))}
    edge = jitter.follow_edge(200e-12, crossings, nodes, 200e-12)
    assert edge["a"] == (300e-12, -1.0)
    assert edge["b"] == (350e-12, 1.0)
    with pytest.raises(MeasurementError):
        jitter.follow_edge(200e-12, crossings, nodes[::-1], 200e-12)
    with pytest.raises(MeasurementError):
        jitter.follow_edge(1e-9, crossings, nodes, 200e-12)


def test_edge_shifts_keep_sign_and_pair_by_target():
    reference = 1e-9 + jitter.PERIOD * np.arange(6)
    kicked = reference.copy()
    kicked[2] += 1.5e-12
    kicked[4] -= 0.5e-12
    shifts = jitter.edge_shifts(reference, kicked, reference[[4, 2]] + 3e-12, jitter.PERIOD / 4)
    assert shifts == pytest.approx([-0.5e-12, 1.5e-12])
    assert jitter.untouched_shift(reference, kicked, reference[[2]], 10e-12) \
        == pytest.approx(0.5e-12)
    with pytest.raises(MeasurementError):
        jitter.edge_shifts(reference, kicked[:3], reference[[4]], jitter.PERIOD / 4)
    with pytest.raises(MeasurementError):
        jitter.untouched_shift(reference, kicked[:5], reference[[2]], 10e-12)
    with pytest.raises(MeasurementError):
        jitter.untouched_shift(reference, kicked, reference, 10e-12)


def test_kick_source_delivers_its_charge():
    lines = jitter.kick_source(0, "node", [(1e-9, 0.2e-15), (2e-9, 0.4e-15)])
    assert lines[0].startswith("Ikick0 0 node PWL(")
    values = [float(word) for line in lines[1:-1] for word in line[1:].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) >= 0)
    early = time < 1.5e-9
    assert np.trapezoid(current[early], time[early]) == pytest.approx(0.2e-15)
    assert np.trapezoid(current[~early], time[~early]) == pytest.approx(0.4e-15)
    assert current.max() > 0


def test_kick_plan_one_cycle_each_and_weights_cover_the_line():
    nodes = jitter.path_nodes(16)
    profile = {node.name: {"offsets": [1e-12, 2e-12, 3e-12]} for node in nodes}
    plan = jitter.kick_plan(nodes, profile)
    kicked = [node for node in nodes if node.weight]
    assert [entry[0] for entry in plan] == list(range(jitter.SETTLE_CYCLES,
                                                      jitter.SETTLE_CYCLES + 3 * len(kicked)))
    coarse = [node for node in kicked if node.block == "coarse_line"]
    forward = sum(node.weight for node in coarse if ".fwd" in node.name)
    back = sum(node.weight for node in coarse if ".ret" in node.name)
    assert (forward, back) == (16, 16)
    order = ["clki"] + [node.name for node in nodes]
    assert all(order.index(node.after) < order.index(node.name) for node in nodes)
    assert {node.block for node in kicked} == set(jitter.BLOCKS)


# -----------------------------------------------------------------------------
# Collection
# -----------------------------------------------------------------------------

def corner_record(corner, **fields):
    return json.dumps({"corner": corner, "rms_ps": {}, "total_ps": 1.0, **fields})


def test_collect_needs_every_corner(tmp_path):
    for corner in jitter.CORNERS[:2]:
        folder = tmp_path / corner / "x" / "jitter"
        folder.mkdir(parents=True)
        (folder / "jitter.json").write_text(corner_record(corner))
    with pytest.raises(MeasurementError):
        jitter.collect(tmp_path, "run")
    folder = tmp_path / jitter.CORNERS[2] / "x" / "jitter"
    folder.mkdir(parents=True)
    (folder / "jitter.json").write_text(corner_record(jitter.CORNERS[0]))
    with pytest.raises(MeasurementError):
        jitter.collect(tmp_path, "run")
    (folder / "jitter.json").write_text(json.dumps({"corner": jitter.CORNERS[2],
                                                    "rms_ps": {}}))
    with pytest.raises(MeasurementError):
        jitter.collect(tmp_path, "run")
    (folder / "jitter.json").write_text(corner_record(jitter.CORNERS[2]))
    record = jitter.collect(tmp_path, "run")
    assert record["run"] == "run" and list(record["corners"]) == jitter.CORNERS


def test_combine_integrates_over_the_offsets_not_the_cycles():
    nodes = [jitter.Node("a", "rx_in", "clki", 2), jitter.Node("b", "fine_line", "a", 1),
             jitter.Node("ref", "rx_ref", "sclk", 1), jitter.Node("fb", "rx_fb", "b", 1)]
    frequencies = np.geomspace(jitter.NOISE_START, jitter.NOISE_STOP, 7)
    densities = np.full((12, 7), 2e-24)
    offsets = [0.0, 10e-12, 20e-12]
    kicked = [("a", 0.0)] * 3 + [("b", 500e-12)] * 3 + [("ref", 900e-12)] * 3 \
        + [("fb", 700e-12)] * 3
    plan = [(3 + index, name, 0.5, shift + offsets[index % 3], 0.2e-15)
            for index, (name, shift) in enumerate(kicked)]
    sensitivity = {"single": np.full(12, 5e3), "double": np.full(12, 5e3)}
    sensitivity["double"][9:] = 10e3
    result = jitter.combine(nodes, plan, sensitivity, frequencies, densities)
    node = math.sqrt(1e-24 * 25e6 * 30 * PS) * 1e12
    assert result["rms_ps"]["rx_in"] == pytest.approx(math.sqrt(2) * node, rel=1e-6)
    assert result["rms_ps"]["fine_line"] == pytest.approx(node, rel=1e-6)
    assert result["rms_ps"]["path"] == pytest.approx(math.sqrt(3) * node, rel=1e-6)
    assert result["linearity_ratio"] == pytest.approx(1.0)
    # The reference side stays out of the path and goes into the total
    assert "rx_ref" not in result["rms_ps"]
    assert result["reference_ps"]["rx_ref"] == pytest.approx(node, rel=1e-6)
    assert result["reference_ps"]["reference"] == pytest.approx(math.sqrt(2) * node, rel=1e-6)
    assert result["total_ps"] == pytest.approx(math.sqrt(5) * node, rel=1e-6)
    assert result["reference_double_ps"]["rx_fb"] == pytest.approx(2 * node, rel=1e-6)
    assert result["reference_linearity_ratio"] == pytest.approx(math.sqrt(5 / 2), rel=1e-6)


# -----------------------------------------------------------------------------
# Reference side
# -----------------------------------------------------------------------------

def test_total_jitter_known_answer():
    reference, total = jitter.total_jitter(0.6, {"rx_ref": 0.3, "rx_fb": 0.4})
    assert reference == pytest.approx(0.5)
    assert total == pytest.approx(math.sqrt(0.36 + 0.25))


def test_total_jitter_catches_a_doubled_side_in_either_order():
    _, base = jitter.total_jitter(0.0, {"rx_ref": 0.3, "rx_fb": 0.4})
    _, doubled = jitter.total_jitter(0.0, {"rx_fb": 0.8, "rx_ref": 0.6})
    assert doubled == pytest.approx(2 * base)
    _, first = jitter.total_jitter(1.0, {"rx_ref": 0.2, "rx_fb": 0.5})
    _, second = jitter.total_jitter(1.0, {"rx_ref": 0.5, "rx_fb": 0.2})
    assert first == pytest.approx(second) == pytest.approx(math.sqrt(1.29))


@pytest.mark.parametrize("path, side", [(0.6, {"rx_ref": 0.3}), (0.6, {}),
                                        (None, {"rx_ref": 0.3, "rx_fb": 0.4}),
                                        (0.6, {"rx_ref": float("nan"), "rx_fb": 0.4}),
                                        (0.6, {"rx_ref": -0.3, "rx_fb": 0.4})])
def test_total_jitter_fails_on_a_missing_or_bad_input(path, side):
    with pytest.raises(MeasurementError):
        jitter.total_jitter(path, side)


def test_reference_nodes_follow_their_drivers():
    nodes = jitter.path_nodes(16) + jitter.reference_nodes()
    order = ["clki", "sclk"] + [node.name for node in nodes]
    assert all(order.index(node.after) < order.index(node.name) for node in nodes)
    kicked = {node.block for node in jitter.reference_nodes() if node.weight}
    assert kicked == set(jitter.REFERENCE_BLOCKS)
    assert jitter.measured_edge("rx_ref") == "ref"
    assert jitter.measured_edge("rx_fb") == "fb"
    assert jitter.measured_edge("coarse_line") == "clk0"
    with pytest.raises(MeasurementError):
        jitter.measured_edge("detector")


def test_aligned_moves_only_the_sclk_side_onto_fb():
    profile = {node.name: {"direction": 1.0, "offsets": [1e-12, 2e-12, 3e-12]}
               for node in jitter.reference_nodes()}
    delays = {"clk0": 3700e-12, "ref": 100e-12, "fb": 4050e-12}
    moved, moved_delays, skew = jitter.aligned(profile, delays)
    assert skew == pytest.approx(200e-12)
    assert moved["ref"]["offsets"] == pytest.approx([201e-12, 202e-12, 203e-12])
    assert moved["fb"]["offsets"] == profile["fb"]["offsets"]
    assert moved_delays["ref"] == pytest.approx(300e-12)
    assert profile["ref"]["offsets"][0] == 1e-12
    # FB earlier than REF within the cycle wraps to a skew below one period
    _, _, late = jitter.aligned(profile, {**delays, "fb": 50e-12})
    assert late == pytest.approx(jitter.PERIOD - 50e-12)


def test_shift_sensitivities_read_each_side_at_its_own_edge():
    nodes = [jitter.Node("cki", "rx_in", "clki", 1), jitter.Node("ref", "rx_ref", "sclk", 1),
             jitter.Node("fb", "rx_fb", "cki", 1)]
    plan = [(3, "cki", 0.5, 0.0, 1e-15), (4, "ref", 0.5, 0.0, 1e-15),
            (5, "fb", 0.5, 0.0, 1e-15)]
    delays = {"clk0": 300e-12, "ref": 100e-12, "fb": 500e-12}
    cycles = np.arange(10) * jitter.PERIOD
    base = {edge: cycles + delay for edge, delay in delays.items()}
    kicked = {edge: value.copy() for edge, value in base.items()}
    kicked["clk0"][3] += 2e-12
    kicked["fb"][3] += 2e-12
    kicked["ref"][4] -= 1e-12
    kicked["fb"][5] += 4e-12
    kicked["fb"][7] += 0.1e-12
    sensitivity, residual = jitter.shift_sensitivities(plan, nodes, 0.0, delays, base, kicked,
                                                       2.0)
    assert sensitivity == pytest.approx([1e3, -0.5e3, 2e3])
    assert residual["clk0"] == 0.0 and residual["ref"] == 0.0
    assert residual["fb"] == pytest.approx(0.1e-12)
    with pytest.raises(MeasurementError):
        jitter.shift_sensitivities(plan, nodes, 0.0, delays, base,
                                   {**kicked, "ref": kicked["ref"][:6]}, 2.0)
