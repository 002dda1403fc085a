"""Calibration ENC of the channel, an estimate from three runs at one corner.

A short weighting run gives the weighting function and the chain gain, a .noise
run and an AC run at the integrating operating point give the noise at the
integrator input and its transfer from the detector. ottava.enc integrates the
one against the other over the CSA's band and adds the sampled kT/C terms; the
noise above that band enters as eight samples through Cs/Cf. The weighting run
has empty crossings at its start, middle and end, and each impulse is read
against the baseline interpolated between them.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

from ottava import enc, raw, weighting  # noqa: E402
from ottava.figures import print_figure  # noqa: E402
from weighting import (CHARGE, FIRST, PERIOD, BenchError, crossing_outputs,  # noqa: E402
                       report_drift, write_points, write_shape)

# Impulse delays in periods, one a crossing from crossing FIRST, and None for an
# empty crossing. The delays are 0.75 period apart over the release and the
# peak, so the rise is resolved (no gap over 0.75 period in periods 2 to 7). A
# charge late in RST is not cleared by the end of LS, so one delay sits just
# before its end, and one a period earlier, where even ss_cold clears a charge
# (it kept 17 % of one at 1.75 periods). The fall of the integrator is linear
# and needs few points, and the last is zero.
# The baseline settles for about four crossings after the bypass opens and then
# moves slowly, so two empty crossings sit early, across that knee, and the late
# charge, which reads the smallest weight, sits where the drift is slow: placed
# at crossing 3 it read 8 % of the peak at ss_hot. A charge late in a crossing
# leaves up to 1 % of its peak in the next one, so the crossings before the
# empty ones hold early charges, which leave the least (note on ENC).
SCHEDULE = [None, 1.75, None, 2.75, 3.5, None, 4.25, 5.0, 5.75, 6.5, 7.2, 8.2, 10.5, 13.0, 15.6,
            2.0, 1.0, None]
DELAYS = [delay for delay in SCHEDULE if delay is not None]
EMPTY = [FIRST + index for index, delay in enumerate(SCHEDULE) if delay is None]
# The rise that the delays must resolve, and their largest gap there, in periods
RESOLVED = (2.0, 7.0)
GAP_MAX = 0.75
# The specification's least rise of the weighting function, 10 to 90 %, in periods
RISE_MIN = 3.0
# Level-shift capacitor and its divider with the follower's gate, from the
# architecture's Signal levels table (the buffer block is sized to it)
LEVEL_SHIFT_C1 = 8e-12
LEVEL_SHIFT_DIVIDER = 0.97
SAVED = "v(out_cal_p) v(out_cal_n) i(vq) v(xfe.buf) v(xfe.v_refi) v(xfe.phi1)"
CS_OVER_CF = 0.25
TRANSFERS = 8
ELECTRON = 1.602176634e-19

# Top-level instances of enc_noise.sp and the term each one's noise goes to; the
# integrator's OTA is split out of xint by its instance.
GROUPS = {"xcsa": "csa", "xbias": "references", "xbuf": "chain", "xint": "chain",
          "xint.xota": "ota"}
GROUP_MARK = "* group sums"
# The OTA's own noise, from the integrator alone in PHI2 (the OTA's loop bench)
OTA_DECK = BENCHES / "pm_ota.sp"
OTA_NOISE_LINE = "noise v(ip,in) vinj_p dec 20 1e3 1e10 1"
NOISE_LINE = "noise v(buf,v_refi) iin dec 20 1e3 1e10 1"

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|not available or has zero length", re.IGNORECASE)


def model_lines():
    """Models, temperature and cells under signoff; by hand the bench files' own tt lines serve."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return [], False
    lines = [f".include {header}"]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        lines.append(f".include {netlist}")
    lines.append(f".param vdd={float(os.environ.get('SIGNOFF_VDD', '1.2')):g}")
    return lines, True


def deck_body(path, under_signoff):
    """A bench file's lines with its includes made absolute, and without its models under signoff."""
    lines = []
    for line in Path(path).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if under_signoff and (word.startswith(".lib ") or word.startswith(".param vdd")):
            continue
        if word == ".end":
            continue
        match = re.match(r"^(\s*\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute():
            target = (Path(path).parent / match.group(2)).resolve()
            if not target.exists():
                stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                target = stdcells / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice" / match.group(2)
            line = f"{match.group(1)}{target}{match.group(3)}"
        lines.append(line)
    return lines


def weighting_deck(under_signoff, models):
    crossings = FIRST + len(SCHEDULE)
    lines = ["ENC bench: weighting function from 4 fC impulses", *models]
    lines += deck_body(BENCHES / "channel_common.sp", under_signoff)
    lines += ["vmode mode_s 0 0", "",
              f"* one impulse a crossing; crossings {', '.join(map(str, EMPTY))} are empty",
              "vq inp q 0"]
    for index, delay in enumerate(SCHEDULE):
        crossing = FIRST + index
        if delay is None:
            continue
        lines.append(f"iw{crossing:02d} q 0 pulse(0 {CHARGE / 5e-9:g} "
                     f"{{tzero+{16 * crossing + delay:g}*tclk}} 0.1n 0.1n 4.9n {{1000*tclk}})")
    lines += ["", f".tran 1n {{tzero+{16 * crossings + 0.5:g}*tclk}}", "",
              ".control", "set filetype=binary", f"save {SAVED}", "run",
              f"write enc_weighting.raw {SAVED}", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(under_signoff, models, groups=None):
    """The .noise deck; without groups, a one-point run that lists the devices' noise vectors."""
    body = deck_body(BENCHES / "enc_noise.sp", under_signoff)
    if not any(line.strip() == GROUP_MARK for line in body):
        raise BenchError(f"enc_noise.sp has no '{GROUP_MARK}' line")
    if not any(line.strip() == NOISE_LINE for line in body):
        raise BenchError(f"enc_noise.sp has no '{NOISE_LINE}' line")
    lines = ["ENC bench: noise and transfer at the integrating operating point", *models]
    for line in body:
        if groups is None and line.strip() == NOISE_LINE:
            line = "noise v(buf,v_refi) iin lin 1 1e6 1e6 1"
        elif groups is None and line.strip().startswith("write "):
            continue
        if line.strip() == GROUP_MARK:
            lines.append(line)
            if groups is None:
                lines.append("display")
                lines.append(".endc")
                break
            for group, names in groups.items():
                lines.append(f"let psd_{group} = 0*frequency")
                lines += [f"let psd_{group} = psd_{group} + v({name})^2" for name in names]
            lines.append("write enc_noise_groups.raw " + " ".join(f"psd_{group}" for group in groups))
            continue
        lines.append(line)
    lines += [".end", ""]
    return "\n".join(lines)


def ota_noise_deck(under_signoff, models, names=None):
    """The OTA's noise deck; without names, a one-point run that lists the noise vectors.

    It holds the integrator alone in PHI2 with the DC state of the OTA's loop
    bench, whose keepers give the floating inputs and CMFB nodes their levels.
    """
    body = deck_body(OTA_DECK, under_signoff)
    if ".control" not in [line.strip() for line in body]:
        raise BenchError(f"{OTA_DECK.name} has no .control line")
    body = body[:[line.strip() for line in body].index(".control")]
    lines = ["ENC bench: the integrator's OTA in PHI2", *models, *body,
             ".control", "set filetype=binary", "alterparam state1=0", "alterparam state2=1",
             "reset", "op", "let ota_cm_v = (v(load_p)+v(load_n))/2-v(v_cm)", "print ota_cm_v"]
    if names is None:
        lines += ["noise v(ip,in) vinj_p lin 1 1e6 1e6 1", "setplot noise1", "display"]
    else:
        lines += [OTA_NOISE_LINE, "setplot noise1", "let psd_ota = 0*frequency"]
        lines += [f"let psd_ota = psd_ota + v({name})^2" for name in names]
        lines.append("write enc_ota_noise.raw psd_ota onoise_spectrum")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ota_names(log):
    """The noise vectors of the OTA's devices in the listing."""
    names = set()
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(onoise_[nr]\.xota\.\S*\.(?:nsg13_lv_[np]mos|nr1|r1))\s*:", line)
        if match:
            names.add(match.group(1))
    if not names:
        raise BenchError(f"{log}: the listing holds no noise of the OTA's devices")
    return sorted(names)


def ota_common_mode(log):
    """The OTA's output common mode against v_cm at the PHI2 operating point."""
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*ota_cm_v\s*=\s*(\S+)", line)
        if match:
            common = float(match.group(1))
            # A wrong DC state is hundreds of millivolts off v_cm.
            if abs(common) > 0.1:
                raise BenchError(f"{log}: the OTA's output common mode is {common:.3g} V off v_cm")
            return common
    raise BenchError(f"{log}: the operating point did not print ota_cm_v")


def noise_groups(log):
    """Each device's noise vector from the listing, grouped by its instance in GROUPS."""
    groups = {name: [] for name in GROUPS.values()}
    groups["other"] = []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(onoise_[nr]\.(\w+(?:\.\S*)?)\.(?:nsg13_lv_[np]mos|nr1|r1))\s*:",
                         line)
        plain = re.match(r"^\s*(onoise_r\w+)\s*:", line)
        if match:
            path = match.group(2).split(".")
            instance = ".".join(path[:2]) if ".".join(path[:2]) in GROUPS else path[0]
            groups[GROUPS.get(instance, "other")].append(match.group(1))
        elif plain and not re.search(r"_(thermal|1overf)$", plain.group(1)):
            groups["other"].append(plain.group(1))
    if not all(groups[name] for name in GROUPS.values()):
        raise BenchError(f"{log}: the listing misses the noise of one block "
                         f"({', '.join(f'{name} {len(found)}' for name, found in groups.items())})")
    # Each name once; a device's parts and its total share the name's stem.
    return {name: sorted(set(found)) for name, found in groups.items() if found}


def check_resolution(delays):
    """The measured delays leave no gap over GAP_MAX in the rise, or the rise is not resolved."""
    periods = np.sort(np.asarray(delays) / PERIOD)
    # The delays are read from the pulses' edges, to a few picoseconds.
    slack = 0.01
    start = np.nonzero(periods <= RESOLVED[0] + slack)[0]
    end = np.nonzero(periods >= RESOLVED[1] - slack)[0]
    if len(start) == 0 or len(end) == 0:
        raise BenchError(f"the delays do not cover periods {RESOLVED[0]:g} to {RESOLVED[1]:g}")
    gaps = np.diff(periods[start[-1]:end[0] + 1])
    if np.max(gaps) > GAP_MAX + slack:
        raise BenchError(f"the delays leave a gap of {np.max(gaps):.2f} periods in periods "
                         f"{RESOLVED[0]:g} to {RESOLVED[1]:g}, over {GAP_MAX:g}")


def simulate(folder, name, text, products):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for product in products:
        (folder / product).unlink(missing_ok=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with {status}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{deck}: '{line.strip()}' in {log}")
    for product in products:
        if not (folder / product).exists():
            raise BenchError(f"{deck}: wrote no {product}; see {log}")
    return seconds


def operating_point(log):
    # The .noise deck prints the CSA, buffer and gate offsets from the op.
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(csa_dc_v|buf_dc_v|gate_dc_v)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in ("csa_dc_v", "buf_dc_v", "gate_dc_v"):
        if name not in found:
            raise BenchError(f"{log}: the operating point did not print {name}")
        # Offsets of tens of mV are normal; a wrong point is hundreds.
        if abs(found[name]) > 0.1:
            raise BenchError(f"{log}: {name} is {found[name]:.3g} V, so the CSA or the "
                             "follower is not at its integrating operating point")
    return found


def split_frequency(frequency, transfer):
    """Where the CSA's transfer falls to half of its integrating line, 1/(2 pi f Cf)."""
    line = transfer[0] * frequency[0] / frequency
    below = np.nonzero(transfer < 0.5 * line)[0]
    if len(below) == 0 or below[0] < 10:
        raise BenchError("the transfer never leaves its integrating line, or leaves it at once; "
                         "the AC run is suspect")
    return below[0]


def wideband_term(frequency, output_psd, gain):
    """Electrons of the noise at the integrator input that the eight PHI1 samples take.

    Above the CSA's band the noise at buf minus v_refi no longer refers to the
    input, and samples a period apart are uncorrelated, so it adds as eight
    independent samples through Cs/Cf.
    """
    variance = float(np.trapezoid(output_psd, frequency))
    return np.sqrt(TRANSFERS * variance) * CS_OVER_CF / abs(gain) / ELECTRON


def ota_term(folder, gain):
    """Electrons of the OTA's own noise that the integrator samples.

    The two Cs keep the noise between the OTA's inputs when each PHI2 opens, and
    Cf carries the sum of the eight to the output. The output holds the same
    noise once more at the read instant, which the PHI2 spectrum stands in for.
    """
    parts = raw.read_vectors(folder / "enc_ota_noise.raw", ["frequency", "psd_ota", "onoise_spectrum"])
    frequency, psd = parts["frequency"], np.abs(parts["psd_ota"])
    if np.any(psd > 1.01 * np.abs(parts["onoise_spectrum"]) ** 2):
        raise BenchError("the OTA's devices give more noise than the whole PHI2 run")
    summed = enc.sample_sum_variance(frequency, psd, TRANSFERS, PERIOD)
    read = enc.sample_sum_variance(frequency, psd, 1, PERIOD)
    return float(np.sqrt(CS_OVER_CF ** 2 * summed + read) / abs(gain) / ELECTRON)


def estimate(folder, groups, shape, temperature):
    """Every term from the noise run's rawfiles in folder and a weighting function."""
    noise = raw.read_vectors(folder / "enc_noise.raw", ["frequency", "onoise_spectrum"])
    transfer = raw.read_vectors(folder / "enc_transfer.raw", ["frequency", "transfer"])
    parts = raw.read_vectors(folder / "enc_noise_groups.raw",
                             ["frequency", *(f"psd_{group}" for group in groups)])
    if (len(noise["frequency"]) != len(transfer["frequency"])
            or not np.allclose(noise["frequency"], transfer["frequency"], rtol=1e-9, atol=0)):
        raise BenchError("the noise and transfer sweeps are not at the same frequencies")
    total_psd = sum(np.abs(parts[f"psd_{group}"]) for group in groups)
    if not np.allclose(total_psd, np.abs(noise["onoise_spectrum"]) ** 2, rtol=0.01, atol=0):
        raise BenchError("the blocks' noise does not add up to the total within 1 %")

    # Estimate
    # Referred back through the dying transfer, the noise above the CSA's band
    # would meet the sparse weighting function's corners, which are not the
    # channel's. The weighting takes the band below the split, the samples the rest.
    # Each block's noise takes both parts: the weighting below the split and
    # the eight samples above it. The followers and the integrator's switches
    # are the sampled wideband term.
    frequency = noise["frequency"]
    split = split_frequency(frequency, np.abs(transfer["transfer"]))
    terms = {}
    for group in groups:
        output_psd = np.abs(parts[f"psd_{group}"])
        below = enc.noise_enc(frequency[:split + 1], output_psd[:split + 1],
                              np.abs(transfer["transfer"][:split + 1]), shape.time, shape.weight)
        above = wideband_term(frequency[split:], output_psd[split:], shape.peak_value)
        terms[group] = float(np.hypot(below, above))
    extra = {"enc_references_e": terms["references"],
             "enc_sampled_wideband_e": float(np.hypot(terms["chain"], terms.get("other", 0.0))),
             "enc_ota_e": float(np.hypot(terms["ota"], ota_term(folder, shape.peak_value)))}
    result = enc.estimate(terms["csa"], temperature, shape.peak_value, extra=extra,
                          noise_name="enc_csa_e", c1=LEVEL_SHIFT_C1,
                          divider=LEVEL_SHIFT_DIVIDER)
    return result, float(frequency[split])


def run_folder(name):
    """Signoff's run folder, or build/NAME by hand with the project's .spiceinit; and the model lines."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    models, under_signoff = model_lines()
    if not under_signoff and not (folder / ".spiceinit").exists():
        shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    return folder, models, under_signoff


def main():
    folder, models, under_signoff = run_folder("enc")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    try:
        # Weighting function
        seconds_weighting = simulate(folder, "enc_weighting", weighting_deck(under_signoff, models),
                                     ["enc_weighting.raw"])
        # The sum at the integrator input is the weighting function that the noise
        # at that node sees, and it holds still while the output's baseline wanders.
        crossings = crossing_outputs(folder / "enc_weighting.raw", EMPTY)
        if len(crossings.delays) != len(DELAYS):
            raise BenchError(f"the weighting run read {len(crossings.delays)} impulses, "
                             f"not {len(DELAYS)}")
        check_resolution(crossings.delays)
        write_points(folder / "enc_weighting_points.csv", crossings)
        report_drift("sampled_", crossings.empty, crossings.empty_sampled)
        shape = weighting.measure(crossings.delays, crossings.sampled, crossings.charge,
                                  crossings.sampled_baseline, PERIOD)
        write_shape(folder / "enc_weighting.csv", shape)
        print_figure("peak_time_ns", shape.peak_time * 1e9)
        print_figure("rise_periods", shape.rise_periods)
        print_figure("fall_periods", shape.fall_periods)
        print_figure("gain_v_per_c", shape.peak_value)
        print_figure("first_weight", shape.weight[0])
        print_figure("last_weight", shape.weight[-1])
        print_figure("weighting_minutes", seconds_weighting / 60)

        # Noise and transfer
        # A one-point run lists the devices' noise vectors, so the full run can sum
        # them by block.
        simulate(folder, "enc_noise_list", noise_deck(under_signoff, models), [])
        groups = noise_groups(folder / "enc_noise_list.log")
        seconds_noise = simulate(folder, "enc_noise", noise_deck(under_signoff, models, groups),
                                 ["enc_noise.raw", "enc_transfer.raw", "enc_noise_groups.raw"])
        operating_point(folder / "enc_noise.log")
        simulate(folder, "enc_ota_list", ota_noise_deck(under_signoff, models), [])
        names = ota_names(folder / "enc_ota_list.log")
        seconds_noise += simulate(folder, "enc_ota", ota_noise_deck(under_signoff, models, names),
                                  ["enc_ota_noise.raw"])
        ota_common_mode(folder / "enc_ota.log")
        result, split_hz = estimate(folder, groups, shape, temperature)
    except (BenchError, raw.RawFileError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print_figure("split_mhz", split_hz / 1e6)
    print_figure("noise_minutes", seconds_noise / 60)
    enc.print_estimate(result)
    if not shape.rise_periods >= RISE_MIN:
        print(f"error: the weighting function rises over {shape.rise_periods:.2f} periods, "
              f"under {RISE_MIN:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
