# ============================================================================
# test_loop_switches.py    switch truth table of the vctrl paths
# ============================================================================

import itertools
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

AMP_LEVEL = 0.3
FORCE_LEVEL = 0.9
DETECTOR_LEVEL = 0.5

DECK = """loop switch truth table
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {root}/circuits/loop_switches.spice
.temp 27
Vdd   vdd   0 1.2
Ven   enable     0 {enable}
Vlo   loop_open  0 {loop_open}
Vfo   force      0 {force}
Vbe   bus_enable 0 {bus_enable}
Vamp  amp_src    0 {amp}
Ramp  amp_src    amp_out 10k
Vfrc  frc_src    0 {frc}
Rfrc  frc_src    vctrl_force 10k
Vdi   det_i      0 {det}
Vdq   det_q      0 {det}
Rbi   bus_i      0 100meg
Rbq   bus_q      0 100meg
* a weak pull to mid-rail shows a vctrl that no path drives
Vmid  mid        0 0.6
Rmid  mid        vctrl 1meg
X1 vdd 0 enable loop_open force bus_enable amp_out vctrl vctrl_force det_i det_q bus_i bus_q loop_switches
.control
op
print v(vctrl) v(bus_i) v(bus_q)
.endc
.end
"""


def simulate(tmp_path, enable, loop_open, force, bus_enable):
    level = lambda bit: 1.2 if bit else 0.0
    deck = DECK.format(models=MODELS, root=ROOT, enable=level(enable),
                       loop_open=level(loop_open), force=level(force),
                       bus_enable=level(bus_enable), amp=AMP_LEVEL,
                       frc=FORCE_LEVEL, det=DETECTOR_LEVEL)
    folder = tmp_path / f"case_{enable}{loop_open}{force}{bus_enable}"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert set(values) == {"vctrl", "bus_i", "bus_q"}, result.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("enable, loop_open, force, bus_enable",
                         list(itertools.product((0, 1), repeat=4)))
def test_truth_table(tmp_path, enable, loop_open, force, bus_enable):
    volts = simulate(tmp_path, enable, loop_open, force, bus_enable)
    ground = not enable
    amplifier = enable and not loop_open
    forced = enable and force

    if ground:
        assert abs(volts["vctrl"]) < 0.01
    elif amplifier and not forced:
        assert volts["vctrl"] == pytest.approx(AMP_LEVEL, abs=0.02)
    elif forced and not amplifier:
        assert volts["vctrl"] == pytest.approx(FORCE_LEVEL, abs=0.02)
    elif forced and amplifier:
        assert AMP_LEVEL + 0.05 < volts["vctrl"] < FORCE_LEVEL - 0.05
    else:
        assert volts["vctrl"] == pytest.approx(0.6, abs=0.01)

    bus_on = enable and bus_enable
    for bus in ("bus_i", "bus_q"):
        if bus_on:
            assert volts[bus] == pytest.approx(DETECTOR_LEVEL, abs=0.01)
        else:
            assert abs(volts[bus] - DETECTOR_LEVEL) > 0.1
