"""The noiseless real-number model calibrating on one transistor run's stage fits, with the logic acting.

The model gets each stage as the straight line that the run fitted (r = G x - d D + c, the dac at mid-scale giving
r = G x + c), a comparator with no offset that always decides in time, and no noise, so that the logic's estimate on
it differs from its estimate on the transistors only by what the straight lines leave out.
"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/gull_radix_analog.sv", "model/gull_radix_model.sv", "rtl/gull_radix_logic.sv",
           "rtl/gull_radix_calibration.sv", "rtl/gull_radix_encoder.sv", "rtl/gull_radix_clock_gate.sv"]
ONE = 1 << 23
TIME_LIMIT = 300
SWING = 1.0
WINDOW = 1e-6


class AgreementError(RuntimeError):
    pass


def parameters(stage_a, stage_b):
    """{name: value} of the model's parameter file for two straight-line stage fits (stagefit.StageFit)."""
    values = {}
    for name, stage in (("a", stage_a), ("b", stage_b)):
        values[f"{name}_p_c0"] = stage.offset - stage.step
        values[f"{name}_n_c0"] = stage.offset + stage.step
        for decision in ("p", "n"):
            values[f"{name}_{decision}_c1"] = stage.gain
            values[f"{name}_{decision}_c3"] = 0.0
    values.update(a_m_c0=stage_a.offset, a_m_c1=stage_a.gain, a_m_c3=0.0)
    values.update(swing_v=SWING, cmp_a_offset_v=0.0, cmp_b_offset_v=0.0, cmp_t0_s=0.0, cmp_tau_s=1e-12,
                  cmp_window_s=WINDOW, noise_sample_v=0.0, noise_amplify_v=0.0)
    return values


def write_parameters(path, values, source):
    lines = [f"# {source}"] + [f"{name} {value:.12g}" for name, value in values.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def _run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise AgreementError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise AgreementError(f"{command[0]} ran past {TIME_LIMIT} s") from None
    if result.returncode or "FATAL" in result.stdout + result.stderr:
        raise AgreementError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    return result


def read_calibration(path):
    """(beta_A, beta_B) from the one 'calibration recip_a recip_b cycles' line of the model's output."""
    found = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"calibration (\d+) (\d+) (\d+)", line.strip())
        if match:
            found.append((int(match.group(1)), int(match.group(2))))
        elif line.strip():
            raise AgreementError(f"{path}: unknown line {line!r}")
    if len(found) != 1:
        raise AgreementError(f"{path}: expected one calibration, found {len(found)}")
    recip_a, recip_b = found[0]
    if not 0 < recip_a < 2 * ONE or not 0 < recip_b < 2 * ONE:
        raise AgreementError(f"{path}: reciprocal radices {recip_a} and {recip_b} are out of range")
    return ONE / recip_a, ONE / recip_b


def model_radices(stage_a, stage_b, folder, repeats=1):
    """The logic's estimate of (beta_A, beta_B) on the noiseless model of the two fits; files stay in folder."""
    folder = pathlib.Path(folder).resolve()
    write_parameters(folder / "agreement.params", parameters(stage_a, stage_b),
                     "straight-line stage fits of this run, written by gullradix.agreement")
    _run(["iverilog", "-g2012", "-o", str(folder / "agreement.vvp"), *[str(ROOT / name) for name in SOURCES]], folder)
    _run(["vvp", "-n", str(folder / "agreement.vvp"), "+model_params=agreement.params", "+model_noiseless",
          f"+repeats={repeats}", "+calibrations=1", "+samples=0", "+out=agreement.txt"], folder)
    return read_calibration(folder / "agreement.txt")
