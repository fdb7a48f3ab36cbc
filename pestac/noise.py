"""Timing-noise estimate of the channel from .noise runs of its resets, sources and comparator.

ngspice's devices are silent in transient and it has no periodic noise analysis, so each noise source of a
conversion is taken from a small-signal .noise run in the state where it matters, turned into a held-voltage
error, and referred to time through the stage slope of a short transient at the same corner.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

from pestac.measure import MeasurementError, read_wrdata

BOLTZMANN = 1.380649e-23
STAGE_WINDOW_S = 20e-9
REFERENCE_WINDOW_S = 800e-9
# Below the frame rate the resets cancel drift, so flicker noise is counted from here on.
LOWEST_HZ = 1e3


def windowed_voltage(frequency, current_psd, window_s, capacitance):
    """Rms voltage that a current noise puts on a capacitor while it integrates for window_s.

    sigma_V^2 = integral of S_i(f) sin^2(pi f T) / (pi f C)^2 df, with S_i one-sided in A^2/Hz.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    current_psd = numpy.asarray(current_psd, dtype=float)
    if frequency.shape != current_psd.shape or len(frequency) < 2:
        raise MeasurementError("a spectrum needs matching frequency and density columns")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("a spectrum needs rising, positive frequencies")
    if not numpy.all(numpy.isfinite(current_psd)) or numpy.any(current_psd < 0):
        raise MeasurementError("a spectrum holds a negative or non-finite density")
    if window_s <= 0 or capacitance <= 0:
        raise MeasurementError("a window and a capacitance must be positive")
    dense = numpy.geomspace(frequency[0], frequency[-1], 200000)
    psd = numpy.exp(numpy.interp(numpy.log(dense), numpy.log(frequency), numpy.log(numpy.maximum(current_psd, 1e-300))))
    shape = numpy.sin(math.pi * dense * window_s) ** 2 / (math.pi * dense * capacitance) ** 2
    return math.sqrt(numpy.trapezoid(psd * shape, dense))


def band_rms(frequency, psd, low, high):
    """Rms of a one-sided density between two frequencies, log-interpolated."""
    frequency = numpy.asarray(frequency, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"the band {low:g} to {high:g} Hz is outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if not numpy.all(numpy.isfinite(psd)) or numpy.any(psd < 0):
        raise MeasurementError("a spectrum holds a negative or non-finite density")
    dense = numpy.geomspace(low, high, 100000)
    values = numpy.exp(numpy.interp(numpy.log(dense), numpy.log(frequency), numpy.log(numpy.maximum(psd, 1e-300))))
    return math.sqrt(numpy.trapezoid(values, dense))


def timing_noise_ps(volts_rms, slope_v_per_s):
    """Root sum of squares of the voltage terms, referred to time through the stage slope."""
    if slope_v_per_s <= 0 or not math.isfinite(slope_v_per_s):
        raise MeasurementError(f"the stage slope is {slope_v_per_s} V/s")
    values = list(volts_rms)
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasurementError("noise terms must be finite and not negative")
    return math.sqrt(sum(value ** 2 for value in values)) / slope_v_per_s * 1e12


def kt_over_c_uv(capacitance, kelvin):
    return math.sqrt(BOLTZMANN * kelvin / capacitance) * 1e6


# Decks

def ramp_core_line(charge1=0, charge2=0, charge_ref=0, reset1=1, reset2=1, reset_ref=1, vo1="vo1", vo2="vo2", vref="vref"):
    """The ramp core with its control inputs held by DC sources at the given logic levels.

    Every held node is reset unless told otherwise, so that none floats in the operating point.
    """
    levels = {"charge1": charge1, "charge2": charge2, "charge_ref": charge_ref, "reset1": reset1, "reset2": reset2, "reset_ref": reset_ref}
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name} {name} 0 {{{level}*vdd}}")
        if name.startswith("charge"):
            lines.append(f"v{name}_b {name}_b 0 {{{1 - level}*vdd}}")
    lines.append("vnoise noise_in 0 dc 0 ac 1")
    lines.append("rnoise noise_in 0 1k")
    lines.append("iiref iref 0 2.5u")
    lines.append("riref iref 0 20meg")
    lines.append(f"xcore vdda 0 iref charge1 charge1_b charge2 charge2_b charge_ref charge_ref_b reset1 reset2 reset_ref {vo1} {vo2} {vref} vbn ramp_core")
    return lines


def deck(title, body, control):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", "vdda vdda 0 {vdd}", *body,
                      ".control", *control, ".endc", ".end", ""])


def run(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {name}: {bad[:2] or done.returncode}")
    return log


def printed(log, name):
    for line in log.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            value = float(words[2])
            if not math.isfinite(value):
                break
            return value
    raise MeasurementError(f"no value of {name} in the log")


def reset_noise(folder, stage):
    """Held-node noise with the reset switch on, integrated over all frequencies: it should read kT/C."""
    node = {"1": "vo1", "2": "vo2", "ref": "vref"}[stage]
    body = ramp_core_line()
    log = run(folder, f"reset_{stage}", deck(f"reset noise {stage}", body,
              [f"noise v({node}) vnoise dec 20 1 1e12", "setplot noise2", "print onoise_total"]))
    # ngspice prints the integrated total as an rms voltage, and the spectra in V/sqrt(Hz).
    return printed(log, "onoise_total")


def source_noise(folder, stage, window_s, capacitance):
    """Current noise of a source in the charging state, its held node at mid-swing, through its window."""
    node, suffix = {"1": ("vo1", "1"), "ref": ("vref", "_ref")}[stage]
    body = ramp_core_line(**{f"charge{suffix}": 1, f"reset{suffix}": 0, node: "held"})
    body += ["vhold held 0 0.28", "hsense sense 0 vhold 1"]
    run(folder, f"source_{stage}", deck(f"source noise {stage}", body,
        ["noise v(sense) vnoise dec 20 1 1e11", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
         f"wrdata source_{stage}.dat onoise_spectrum"]))
    spectrum = read_wrdata(folder / f"source_{stage}.dat")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"] ** 2
    keep = frequency >= LOWEST_HZ
    return windowed_voltage(frequency[keep], density[keep], window_s, capacitance)


# Preamplifier outputs that the latch reads, and the crossing level of the noise run
COMPARATOR_OUTPUTS = ("xcomparator.drain_held", "xcomparator.drain_ref")
CROSSING_V = 0.28


def comparator_lines():
    """Comparator at its crossing with stage 1 selected: body lines and control lines of the noise deck.

    The held input is the noise input, VREF sits at the same level, and the latch is held in reset, so the
    followers, the pair, its cascodes and loads all make noise as they do just before a strobe.
    """
    plus, minus = COMPARATOR_OUTPUTS
    body = ramp_core_line(vo1="core_vo1", vo2="core_vo2", vref="core_vref")
    body += [f"vin vin 0 dc {CROSSING_V} ac 1", f"vref_in vrefin 0 {CROSSING_V}", f"vvo2 vo2 0 {CROSSING_V}",
             "vpark1 park1 0 0", "vpark2 park2 0 {vdd}", "vwindow window 0 {vdd}", "vstrobe strobe 0 0",
             "vramp ramp 0 {vdd}", "vramp_b ramp_b 0 0",
             "xcomparator vdda 0 vbn vin vo2 vrefin strobe park1 park2 window ramp ramp_b comp comparator"]
    control = ["ac dec 20 1k 1e11", f"let gain = abs(v({plus})-v({minus}))", "let low = gain[0]",
               "meas ac bandwidth when gain=low*0.7071 fall=1", "print low",
               f"noise v({plus},{minus}) vin dec 20 1k 1e11", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               "wrdata comparator.dat inoise_spectrum"]
    return body, control


def comparator_input_noise(frequency, input_density, bandwidth):
    """Rms of the input-referred density (V/sqrt(Hz)) from 1 kHz to the preamplifier's bandwidth."""
    if not math.isfinite(bandwidth) or bandwidth <= LOWEST_HZ:
        raise MeasurementError(f"the preamplifier bandwidth is {bandwidth} Hz")
    return band_rms(frequency, numpy.asarray(input_density, dtype=float) ** 2, LOWEST_HZ, bandwidth)


def comparator_noise(folder):
    """Input-referred noise of the comparator's input structure at its crossing, 1 kHz to its bandwidth."""
    body, control = comparator_lines()
    log = run(folder, "comparator", deck("comparator noise", body, control))
    spectrum = read_wrdata(folder / "comparator.dat")
    return comparator_input_noise(spectrum["frequency"], spectrum["inoise_spectrum"], printed(log, "bandwidth"))


def stage_slope(folder):
    """Slope of stage 1 over the middle of a 20 ns charge, V/s."""
    body = ramp_core_line()
    body = [line for line in body if not line.startswith(("vcharge1 ", "vcharge1_b ", "vreset1 "))]
    body += ["vcharge1 c1 0 pulse(0 {vdd} 2n 100p 100p 20n 100n)", "rcharge1 c1 charge1 100",
             "vcharge1_b c1b 0 pulse({vdd} 0 2n 100p 100p 20n 100n)", "rcharge1_b c1b charge1_b 100",
             "vreset1 r1 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)", "rreset1 r1 reset1 100"]
    log = run(folder, "slope", deck("stage slope", body,
              ["tran 10p 25n", "meas tran early find v(vo1) at=7n", "meas tran late find v(vo1) at=17n",
               "let slope = (late - early) / 10n", "print slope"]))
    return printed(log, "slope")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    stage_capacitance, reference_capacitance = 250e-15, 1e-12
    terms = {
        "reset_stage_uv": reset_noise(folder, "1"),
        "reset_reference_uv": reset_noise(folder, "ref"),
        "source_stage_uv": source_noise(folder, "1", STAGE_WINDOW_S, stage_capacitance),
        "source_reference_uv": source_noise(folder, "ref", REFERENCE_WINDOW_S, reference_capacitance),
        "comparator_uv": comparator_noise(folder),
    }
    slope = stage_slope(folder)
    print(f"kt_over_c_stage_uv = {kt_over_c_uv(stage_capacitance, kelvin):.4g}")
    for name, volts in terms.items():
        print(f"{name} = {volts * 1e6:.4g}")
    print(f"stage_slope_uv_per_ps = {slope * 1e-6:.4g}")
    print(f"timing_noise_ps = {timing_noise_ps(terms.values(), slope):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
