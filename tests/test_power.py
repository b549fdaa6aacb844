# -----------------------------------------------------------------------------
# test_power.py    supply power by block
# -----------------------------------------------------------------------------

import pytest

from benches import loopdeck, power
from benches.spicetools import MeasurementError, SimulationError


def test_every_block_gets_its_own_supply():
    text = power.split_top(loopdeck.TOP.read_text())
    assert ".subckt kei_deskew_split " in text and ".ends kei_deskew_split" in text
    for block, instances in power.BLOCKS.items():
        for instance in instances:
            body = text.split(f"\n{instance} ", 1)[1].split("\nX", 1)[0]
            assert f" VDD_{block} VSS " in body
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert not any(" VDD VSS " in line for line in instances)


def test_a_top_without_the_instance_fails():
    text = loopdeck.TOP.read_text().replace("Xmonitor ", "Xwatch ")
    with pytest.raises(SimulationError):
        power.split_top(text)


def test_power_from_the_measured_currents():
    log = "\n".join(f"i_{block} = -{index + 1}e-04" for index, block in enumerate(power.BLOCKS))
    powers = power.block_power(log, 1.8)
    assert powers["receivers"] == pytest.approx(0.18)
    assert powers["monitor"] == pytest.approx(8 * 0.18)
    assert list(powers) == list(power.BLOCKS)


@pytest.mark.parametrize("log", [
    "",
    "i_receivers = -1e-4\n",
    "\n".join(f"i_{block} = 1e-04" for block in power.BLOCKS),
    "\n".join(f"i_{block} = nonsense" for block in power.BLOCKS),
])
def test_missing_garbled_or_reversed_currents_fail(log):
    with pytest.raises(MeasurementError):
        power.block_power(log, 1.8)
