# ==============================================================================
# test_channel.py -- channel insertion loss and group delay
# ==============================================================================

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

POINTS = {
    "dc":   1.0,
    "f100m": 100e6,
    "f2g5": 2.5e9,
    "f5g":  5e9,
}

DECK = """\
* channel insertion loss
.include benches/include/channel.spice

* balanced 100 ohm source, 1 V open-circuit differential
Vp      sp    0     dc 0 ac 0.5
Vn      sn    0     dc 0 ac -0.5
Rsp     sp    inp   50
Rsn     sn    inn   50

Xchan   inp   inn   outp  outn  channel

* 100 ohm differential load
Rlp     outp  0     50
Rln     outn  0     50

.control
{sweeps}
.endc
.end
"""

SWEEP = """\
ac lin 3 {low:.6e} {high:.6e}
let vd = v(outp) - v(outn)
wrdata {name}.txt vd"""


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def response(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")

    work = tmp_path_factory.mktemp("channel")
    sweeps = []
    for name, freq in POINTS.items():
        step = freq * 1e-3
        sweeps.append(SWEEP.format(low=freq - step, high=freq + step, name=name))

    # The deck sits outside the project, so the include must resolve
    # through sourcepath just as it does for the benches.
    (work / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    (work / "channel_ac.cir").write_text(DECK.format(sweeps="\n".join(sweeps)))
    run = subprocess.run([ngspice, "-b", "channel_ac.cir"], cwd=work,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    result = {}
    for name, freq in POINTS.items():
        path = work / f"{name}.txt"
        assert path.exists(), f"no {path.name}\n{run.stdout}{run.stderr}"
        rows = [[float(x) for x in line.split()]
                for line in path.read_text().splitlines() if line.strip()]
        assert len(rows) == 3, path.read_text()
        freqs = [row[0] for row in rows]
        volts = [complex(row[1], row[2]) for row in rows]

        loss = -20 * math.log10(abs(volts[1]) / 0.5)
        turn = cmath.phase(volts[2] / volts[0])
        delay = -turn / (2 * math.pi * (freqs[2] - freqs[0]))
        result[name] = (loss, delay)
    return result


def report(response):
    return ", ".join(f"{name}: {loss:.3f} dB, {delay * 1e12:.1f} ps"
                     for name, (loss, delay) in response.items())


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def test_loss_at_nyquist(response):
    loss, _ = response["f2g5"]
    print(f"\nchannel {report(response)}")
    assert abs(loss - 6.0) <= 0.2, report(response)


def test_loss_at_dc(response):
    loss, _ = response["dc"]
    assert 0.0 <= loss <= 0.2, report(response)


def test_loss_rises_with_frequency(response):
    losses = [response[name][0] for name in POINTS]
    assert losses == sorted(losses), report(response)


def test_group_delay(response):
    for name in ("f100m", "f2g5", "f5g"):
        _, delay = response[name]
        assert 0.0 < delay < 200e-12, report(response)
