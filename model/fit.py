# ------------------------------------------------------------------------------
# fit.py   Block runs, fits and the model against the transistors
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pleat_model as model                                   # noqa: E402
import measure                                                # noqa: E402

ROOT = Path.cwd()
LEVELS = (1.2, 2.4)
BAND = 0.02


class FitError(Exception):
    pass


# ---- decks -------------------------------------------------------------------

def preamble(title, vg):
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/netlist/pleat_drive.spice
.include {ROOT}/bench/load.spice
.include {ROOT}/bench/servo.spice
.param vg={vg}
"""


NODESET = ".nodeset v(xsv.nsv)={vg-1.0} v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37\n"


def deck_level(vg):
    """Operating point at vg and the loop gain by a Tian probe (pm.sp's probe)."""
    return preamble("level and loop", vg) + """
* supply, enable, macro, bias, load without its Kelvin tie
vdd    vdd    0      {vdd}
ven    en0    0      {vdd}
xen    en0    en     vdd  0  pleat_en
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   vdd    0   pleat_pass
xib    ibias  0      pleat_ibias

* loop broken at FB (two-injection probe); its DC current is MP2's
vprobe fb     gate   dc 0  ac 1
iprobe 0      fb     dc 0  ac 0

* servo
xsv    vsv    gate   pleat_servo vg={vg}
rin    vsv    vin    1k
""" + NODESET + """
.control
set num_threads=1
op
let i_fb = i(vprobe)
let v_x = v(xdut.xcore.x)
echo "gate = $&v(gate)"
echo "vin = $&v(vin)"
echo "i_fb = $&i_fb"
echo "v_x = $&v_x"
echo "v_y = $&v(xdut.y)"
echo "v_zdrv = $&v(xdut.zdrv)"
echo "v_cb = $&v(xdut.cb)"
echo "v_vbn = $&v(xdut.vbn)"
echo "v_vcn = $&v(xdut.vcn)"
echo "v_vbp = $&v(xdut.vbp)"
ac dec 40 1k 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let av = 2*(ac1.i(vprobe)*ac2.v(fb) - ac1.v(fb)*ac2.i(vprobe)) + ac1.v(fb) + ac2.i(vprobe)
let loop = -1/(1 - 1/av)
write loop.raw loop
.endc
.end
"""


def microseconds(seconds):
    return f"{seconds * 1e6:g}u"


def enable_pulse(t_off):
    """EN low from 2 us for t_off, 2 ns edges, into the enable driver's input ens."""
    edge = [microseconds(t) for t in (2e-6, 2.002e-6, 2e-6 + t_off, 2.002e-6 + t_off)]
    return f"""
vdd    vdd    0      {{vdd}}
vena   ens    0      pwl(0 {{vdd}}  {edge[0]} {{vdd}}  {edge[1]} 0  {edge[2]} 0  {edge[3]} {{vdd}})"""


def deck_wake(vg, t_off=20e-6):
    """The whole macro's wake, bench/wake.sp's macro A alone, EN low for t_off."""
    return preamble("transistor wake", vg) + enable_pulse(t_off) + """
xen    ens    en     vdd  0  pleat_en
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias
xsv    vsv    gate   pleat_servo vg={vg}
rin    vsv    vin    1k
""" + NODESET + """
.save v(gate) v(en)
.control
set num_threads=1
tran 2n {stop_wake} 0 2n
write wake.raw v(gate) v(en)
.endc
.end
""".replace("{stop_wake}", microseconds(5e-6 + t_off))


def deck_step(vin_low, vin_high):
    """Short 1.2 -> 2.4 -> 1.2 V step through 1 kOhm, 2 ns edges."""
    return preamble("transistor step", 1.2) + f"""
vdd    vdd    0      {{vdd}}
ven    en0    0      {{vdd}}
xen    en0    en     vdd  0  pleat_en
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias
vstep  vs     0      pwl(0 {vin_low}  1u {vin_low}  1.002u {vin_high}  2u {vin_high}  2.002u {vin_low})
rin    vs     vin    1k
.nodeset v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
.save v(gate)
.control
set num_threads=1
tran 0.5n 3u
write step.raw v(gate)
.endc
.end
"""


def deck_noise(f_start="10k"):
    """The whole macro's gate noise, bench/noise.sp at 1.8 V."""
    return preamble("transistor noise", 1.8) + """
vdd    vdd    0      {vdd}
ven    ens    0      {vdd}
xen    ens    en     vdd  0  pleat_en
xdut   vdd    0      en  ibias  vin  gate  fb  pleat_drive
xld    gate   fb     vdd  0  pleat_load
xib    ibias  0      pleat_ibias
xsv    vsv    gate   pleat_servo vg=1.8
vac    vsv2   vsv    dc 0  ac 1
rin    vsv2   vin    1k
.nodeset v(xsv.nsv)=0.8 v(xdut.xcore.w)=0.1 v(xdut.xcore.x)=0.37
.control
set num_threads=1
op
echo "gate = $&v(gate)"
noise v(gate) vac dec 40 {f_start} 10meg 0
setplot noise2
echo "onoise_total = $&onoise_total"
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
""".replace("{f_start}", f_start)


def deck_capacitance():
    """Gate capacitance of the load fixture against its level; Cc alone."""
    levels = " ".join(f"{v:.2f}" for v in np.arange(0.9, 3.65, 0.1))
    return preamble("load and Cc capacitance", 1.8) + f"""
vdd    vdd    0      {{vdd}}
vgt    g      0      dc 1.8  ac 1
xpass  g      vdd    0    pleat_pass
vcc    c      0      dc 0    ac 1
xcc    c      0      cap_cmim  w={{ccw}}  l={{ccl}}
.control
set num_threads=1
foreach level {levels}
  alter vgt dc = $level
  ac lin 1 1meg 1meg
  let cg = -imag(i(vgt))/(2*pi*1e6)
  echo "cgate_$level = $&cg"
end
let cc = -imag(i(vcc))/(2*pi*1e6)
echo "cc = $&cc"
.endc
.end
"""


def deck_sink(vg, op):
    """MN1's current with Y parked at VDD; ZDRV's rise at ENB; Y's pull and capacitance."""
    return preamble("sink current", vg) + f"""
vdd    vdd    0      {{vdd}}
vbn    vbn    0      {op['v_vbn']}
vcn    vcn    0      {op['v_vcn']}
vbp    vbp    0      {op['v_vbp']}
venq   enq    0      dc {{vdd}}  pwl(0 0  10n 0  11n {{vdd}})
venb   enb    0      dc 0  pwl(0 {{vdd}}  10n {{vdd}}  11n 0)
vin    vin    0      {op['vin']}
vgt    gate   0      {{vdd}}
vy     y      0      dc {{vdd}}  ac 1
xcore  vdd 0 vin gate gate y zdrv gate vbn vcn vbp fvf_core
xinv   vdd 0 vbn vbp enb y zdrv cm_inverter
.save v(zdrv) i(vgt) i(vy)
.control
set num_threads=1
tran 0.1n 100n
write zdrv.raw i(vgt) v(zdrv)
dc vgt 0.8 {float(os.environ['SIGNOFF_VDD'])} 0.02
write sink.raw i(vgt) i(vy)
alter vy dc = {op['v_y']}
alter vgt dc = {vg}
ac lin 1 1meg 1meg
let cy = -imag(i(vy))/(2*pi*1e6)
echo "cy = $&cy"
.endc
.end
"""


def deck_sensitivity(vg, op):
    """dV(GATE)/dV(line) for each bias line, loop closed, VIN held."""
    return preamble("bias sensitivity", vg) + f"""
vdd    vdd    0      {{vdd}}
vbn    vbn    0      {op['v_vbn']}
vcn    vcn    0      {op['v_vcn']}
vbp    vbp    0      {op['v_vbp']}
venq   enq    0      {{vdd}}
venb   enb    0      0
vin    vin    0      {op['vin']}
xcore  vdd 0 vin fb gate y zdrv cb vbn vcn vbp fvf_core
xinv   vdd 0 vbn vbp enb y zdrv cm_inverter
xpre   vdd 0 enq enb gate y cb wake_precharge
xld    gate   fb     vdd  0  pleat_load
.nodeset v(xcore.w)=0.1 v(xcore.x)=0.37 v(gate)={vg}
.control
set num_threads=1
op
echo "gate_0 = $&v(gate)"
alter vbn dc = {op['v_vbn'] + 0.01}
op
echo "gate_vbn = $&v(gate)"
alter vbn dc = {op['v_vbn']}
alter vcn dc = {op['v_vcn'] + 0.01}
op
echo "gate_vcn = $&v(gate)"
alter vcn dc = {op['v_vcn']}
alter vbp dc = {op['v_vbp'] + 0.01}
op
echo "gate_vbp = $&v(gate)"
.endc
.end
"""


def deck_bias(vg, op, t_off=20e-6):
    """Bias lines from power-down (EN low for t_off), loaded by the cells they feed."""
    return preamble("bias lines at wake", vg) + enable_pulse(t_off) + f"""
xen    ens    en     vdd  0  pleat_en
xib    ibias  0      pleat_ibias
xbias  vdd 0 ibias en enq enb vbn vcn vbp bias_mirror

* loads: the core and the inverter, their other nodes held at the level
vin    vin    0      {op['vin']}
vgt    gate   0      {vg}
vy     y      0      {op['v_y']}
vz     zdrv   0      {op['v_zdrv']}
xcore  vdd 0 vin gate gate y zdrv gate vbn vcn vbp fvf_core
xinv   vdd 0 vbn vbp enb y zdrv cm_inverter
.save v(en) v(enb) v(vbn) v(vcn) v(vbp)
.control
set num_threads=1
tran 2n {microseconds(3.5e-6 + t_off)} 0 2n
write bias.raw v(en) v(enb) v(vbn) v(vcn) v(vbp)
.endc
.end
"""


def deck_line_noise(vg, op, f_start="1k"):
    """Noise of the bias lines VBN and VBP, loaded by the cells they feed."""
    return preamble("bias line noise", vg) + f"""
vdd    vdd    0      {{vdd}}
ven    ens    0      {{vdd}}
xen    ens    en     vdd  0  pleat_en
xib    ibias  0      pleat_ibias
xbias  vdd 0 ibias en enq enb vbn vcn vbp bias_mirror
vin    vin    0      {op['vin']}
vgt    gate   0      {vg}
vy     y      0      {op['v_y']}
vz     zdrv   0      {op['v_zdrv']}
xcore  vdd 0 vin gate gate y zdrv gate vbn vcn vbp fvf_core
xinv   vdd 0 vbn vbp enb y zdrv cm_inverter
vdum   du     0      dc 0  ac 1
rdum   du     0      1k
.control
set num_threads=1
noise v(vbn) vdum dec 20 {f_start} 100meg
setplot noise1
write noise_vbn.raw onoise_spectrum
setplot const
noise v(vbp) vdum dec 20 {f_start} 100meg
setplot noise3
write noise_vbp.raw onoise_spectrum
.endc
.end
"""


def deck_devices(vg, op, mp2, mnx, f_start="100"):
    """MP2 alone: square law around its bias; MP2 and the X sink alone: drain noise."""
    vsg = vg - op['vin']
    return preamble("MP2 and X sink", vg) + f"""
vs     s      0      {vg}
vgs    s      gp     dc {vsg}  ac 1
vdp    dp     0      {op['v_x']}
xmp2   dp     gp     s    s    sg13_hv_pmos  {mp2}
vdn    dn     0      {op['v_x']}
vgn    gn     0      dc {op['v_vbn']}  ac 0
xmnx   dn     gn     0    0    sg13_hv_nmos  {mnx}
hp     np     0      vdp  1
hn     nn     0      vdn  1
.control
set num_threads=1
dc vgs {vsg - 0.3:.4f} {vsg + 0.3:.4f} 0.005
write mp2.raw i(vdp)
noise v(np) vgs dec 10 {f_start} 100meg 1
setplot noise1
write noise_mp2.raw onoise_spectrum
setplot const
noise v(nn) vgs dec 10 {f_start} 100meg 1
setplot noise3
write noise_mnx.raw onoise_spectrum
.endc
.end
"""


def deck_fold():
    """bench/core.sp: the class-AB X sink's peak, all of it through the fold."""
    text = (ROOT / "bench/core.sp").read_text()
    text = text.replace(".include build/netlist/fvf_core.spice", "")
    return preamble("fold peak", 1.8) + text


# ---- running -----------------------------------------------------------------

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def macro_drawn():
    """True when the simulated netlist holds the whole macro, extracted flat."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return re.search(r"^\.subckt\s+pleat_drive\s", text, re.M | re.I) is not None


def for_netlist(text):
    """The drawn macro replaces the top netlist; its inner nets are flat (xcore.x is xcore_x)."""
    if not macro_drawn():
        return text
    text = text.replace(f".include {ROOT}/netlist/pleat_drive.spice\n", "")
    return re.sub(r"\bxdut\.(x[a-z0-9]+)\.", r"xdut.\1_", text)


def run(name, text, parameters=""):
    """Write DIR/name/name.sp, run ngspice there, return the folder and its printed figures."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text = for_netlist(text)
    if re.search(r"^noise\s", text, re.M):
        # KLU, the sign-off's solver, has no .noise
        text = text.replace(".control", ".options sparse\n.control", 1)
    if parameters:
        text = text.replace(".control", parameters + "\n.control", 1)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # A singular matrix on KLU's first Newton attempt, which gmin stepping then resolves, is
    # no failure; an analysis that does not finish prints doAnalyses or an error.
    fatal = re.search(r"^(Error|.*[Ff]atal|.*Simulation interrupted|.*doAnalyses|"
                      r".*timestep too small)", log, re.M)
    if result.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise FitError(f"{name}: ngspice failed ({line.strip()}); see {folder}/{name}.log")
    figures = {}
    for key, value in re.findall(r"^([a-z_0-9.]+) = ([-+0-9.eE]+)\s*$", log, re.M):
        figures[key] = float(value)
    return folder, figures


def need(figures, name, deck):
    if name not in figures:
        raise FitError(f"{deck}: no line '{name} = number' in its log")
    return figures[name]


def device_size(cell, device):
    """W, L and ng of a device in the cell's schematic netlist (build/netlist)."""
    text = (ROOT / "build/netlist" / f"{cell}.spice").read_text()
    match = re.search(rf"^{device}\s.*?(w=\S+\s+l=\S+\s+ng=\S+)", text, re.M | re.I)
    if not match:
        raise FitError(f"no {device} in build/netlist/{cell}.spice")
    return match.group(1)


def cc_size():
    """Cc's W and L, read from the simulated netlist (SIGNOFF_NETLIST)."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    core = text[text.lower().index(".subckt fvf_core"):]
    match = re.search(r"^\S+\s+cb\s+x\s+cap_cmim\s+(?:l=(\S+)\s+w=(\S+)|w=(\S+)\s+l=(\S+))",
                      core, re.M | re.I)
    if not match:
        raise FitError("no cap_cmim from CB to X in fvf_core's netlist")
    if match.group(1):
        return match.group(2), match.group(1)
    return match.group(3), match.group(4)


def sweep_vector(data):
    """The swept source of a dc run: its scale, written first."""
    return np.real(data[next(iter(data))])


# ---- fits --------------------------------------------------------------------

def fit_square_law(folder, i2):
    """Vth and beta of sqrt(Id) = sqrt(beta / 2) (Vsg - Vth), within 0.5 to 2 x I2."""
    data = measure.read_raw(folder / "mp2.raw")
    vsg = sweep_vector(data)
    drain = np.abs(np.real(data["i(vdp)"]))
    near = (drain > 0.5 * i2) & (drain < 2 * i2)
    if near.sum() < 4:
        raise FitError(f"MP2's sweep holds too few points near I2 = {i2:.3g} A")
    slope, intercept = np.polyfit(vsg[near], np.sqrt(drain[near]), 1)
    return -intercept / slope, 2 * slope ** 2


def fit_noise(folder):
    """S_id = white + K_f / f^af, least squares on log S, MP2 and X sink together."""
    spectra = []
    for name in ("noise_mp2.raw", "noise_mnx.raw"):
        data = measure.read_raw(folder / name)
        frequency = np.real(data["frequency"])
        spectra.append(np.real(data["onoise_spectrum"]) ** 2)
    total = spectra[0] + spectra[1]

    def log_density(f, log_white, log_flicker, exponent):
        return np.log(np.exp(log_white) + np.exp(log_flicker) / f ** exponent)

    start = (np.log(total[-1]), np.log(total[0] * frequency[0]), 1.0)
    (log_white, log_flicker, exponent), _ = curve_fit(log_density, frequency, np.log(total),
                                                      p0=start, maxfev=20000)
    return np.exp(log_white), np.exp(log_flicker), exponent


def line_noise(folder, sensitivity):
    """S_line(f) = sum over VBN, VBP of (dV(GATE)/dV(line))^2 S_v,line(f), uncorrelated"""
    total = None
    for line in ("vbn", "vbp"):
        data = measure.read_raw(folder / f"noise_{line}.raw")
        frequency = np.real(data["frequency"])
        density = sensitivity[line] ** 2 * np.real(data["onoise_spectrum"]) ** 2
        total = density if total is None else total + density
    return frequency, total


def crossover(folder):
    data = measure.read_raw(folder / "loop.raw")
    margins = measure.loop_margins(np.real(data["frequency"]), data["loop"])
    return margins["ugf_hz"], float(np.abs(data["loop"][0]))


def enable_delay(folder, t_wake=22e-6, window=0.5e-6):
    """EN pin rising past VDD/2 at t_wake to ENB falling past VDD/2, looked for from
    t_wake - window on."""
    data = measure.read_raw(folder / "bias.raw")
    t = np.real(data["time"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    crossing = []
    for name, rising in (("v(en)", True), ("v(enb)", False)):
        v = np.real(data[name])
        late = t > t_wake - window
        side = (v > vdd / 2) if rising else (v < vdd / 2)
        index = np.nonzero(late & side)[0]
        if index.size == 0:
            raise FitError(f"bias: {name} never crosses VDD/2 after {(t_wake - window) * 1e6:g} us")
        crossing.append(t[index[0]])
    return crossing[0], crossing[1] - crossing[0], data


# ---- blocks ------------------------------------------------------------------

def fit_follower(level_run, devices_folder):
    """Follower at one level: the level run's loop and MP2's square law around its bias."""
    folder, op = level_run
    f_c, loop_gain = crossover(folder)
    i_fb = need(op, "i_fb", "level")
    i2 = abs(i_fb) * 6 / 7                     # MP2 of MP2 + MP2S (6 : 1)
    vth, beta = fit_square_law(devices_folder, i2)
    return model.Follower(vth, beta, i2, loop_gain, f_c)


def fit_slew(sink_folder, vg, gate_volts, gate_farads, fold_peak, cc):
    """MN1's sink against the gate level; Y's pull at vg."""
    sink_data = measure.read_raw(sink_folder / "sink.raw")
    sweep = sweep_vector(sink_data)
    sink = np.abs(np.real(sink_data["i(vgt)"]))
    y_pull = np.interp(vg, sweep, np.real(sink_data["i(vy)"]))
    return model.Slew(gate_volts, gate_farads, np.interp(gate_volts, sweep, sink),
                      fold_peak, cc), y_pull


def fit_wake(op, vdd, sink_run, sensitivity_run, bias_folder, y_pull, t_wake=22e-6,
             y_start=None, window=0.5e-6):
    """Wake quantities: enable delay, ZDRV's rise, Y's unwind (from y_start, VDD once
    parked), the bias lines' error from the bias run (EN back at t_wake)."""
    zdrv = measure.read_raw(sink_run[0] / "zdrv.raw")
    t_z, i_z = np.real(zdrv["time"]), np.abs(np.real(zdrv["i(vgt)"]))
    t_zdrv = t_z[np.nonzero(i_z > 0.9 * i_z[-1])[0][0]] - 10.5e-9

    sens_figures = sensitivity_run[1]
    base = need(sens_figures, "gate_0", "sensitivity")
    sensitivity = {line: (need(sens_figures, f"gate_{line}", "sensitivity") - base) / 0.01
                   for line in ("vbn", "vcn", "vbp")}
    t_edge, t_enable, bias_data = enable_delay(bias_folder, t_wake, window)
    t_bias = np.real(bias_data["time"])
    after = t_bias >= t_edge + t_enable
    bias_error = {line: np.real(bias_data[f"v({line})"])[after]
                  - np.real(bias_data[f"v({line})"])[-1] for line in sensitivity}
    y_cap = need(sink_run[1], "cy", "sink")
    y_swing = (vdd if y_start is None else y_start) - op["v_y"]
    wake = model.Wake(t_enable, t_zdrv, y_cap, max(y_swing, 0.0), max(abs(y_pull), 1e-9),
                      t_bias[after] - t_edge - t_enable, bias_error, sensitivity)
    return wake, sensitivity


# ---- corner ------------------------------------------------------------------

def transistor_wake(folder, t_wake=22.001e-6):
    data = measure.read_raw(folder / "wake.raw")
    t, gate = np.real(data["time"]), np.real(data["v(gate)"])
    final = gate[-1]
    return measure.settle_time(t, gate, final, BAND, t_wake), final


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    ccw, ccl = cc_size()
    mp2 = device_size("fvf_core", "XMP2")
    mnx = device_size("fvf_core", "XMNX")
    pool = ThreadPoolExecutor(max_workers=2)

    # stage 1: levels, loop, load, the transistors' own wake and noise
    jobs = {f"level_{vg}": pool.submit(run, f"level_{vg}", deck_level(vg)) for vg in LEVELS}
    jobs["capacitance"] = pool.submit(run, "capacitance", deck_capacitance(),
                                      f".param ccw={ccw} ccl={ccl}")
    jobs.update({f"wake_{vg}": pool.submit(run, f"wake_{vg}", deck_wake(vg)) for vg in LEVELS})
    jobs["noise"] = pool.submit(run, "noise", deck_noise())
    jobs["fold"] = pool.submit(run, "fold", deck_fold())
    level = {vg: jobs[f"level_{vg}"].result() for vg in LEVELS}

    # stage 2: block runs at each level's operating point
    for vg in LEVELS:
        op = level[vg][1]
        jobs[f"sink_{vg}"] = pool.submit(run, f"sink_{vg}", deck_sink(vg, op))
        jobs[f"sensitivity_{vg}"] = pool.submit(run, f"sensitivity_{vg}", deck_sensitivity(vg, op))
        jobs[f"bias_{vg}"] = pool.submit(run, f"bias_{vg}", deck_bias(vg, op))
        jobs[f"devices_{vg}"] = pool.submit(run, f"devices_{vg}", deck_devices(vg, op, mp2, mnx))
    jobs["line_noise"] = pool.submit(run, "line_noise", deck_line_noise(LEVELS[0], level[LEVELS[0]][1]))
    jobs["step"] = pool.submit(run, "step", deck_step(level[1.2][1]["vin"], level[2.4][1]["vin"]))
    results = {name: job.result() for name, job in jobs.items()}

    # capacitances
    figures = results["capacitance"][1]
    gate_volts = np.array(sorted(float(k[6:]) for k in figures if k.startswith("cgate_")))
    gate_farads = np.array([figures[f"cgate_{v:.2f}"] for v in gate_volts])
    cc = need(figures, "cc", "capacitance")
    fold_peak = need(results["fold"][1], "fold_peak_ua", "fold") * 1e-6

    printed = {}
    errors = []
    for vg in LEVELS:
        folder, op = level[vg]
        follower = fit_follower(level[vg], results[f"devices_{vg}"][0])
        slew, y_pull = fit_slew(results[f"sink_{vg}"][0], vg, gate_volts, gate_farads,
                                fold_peak, cc)
        wake, sensitivity = fit_wake(op, vdd, results[f"sink_{vg}"], results[f"sensitivity_{vg}"],
                                     results[f"bias_{vg}"][0], y_pull)
        # the bias errors are timed from ENB low; wake_time adds t_enable
        predicted = model.wake_time(follower, slew, wake, vdd, vg, BAND)

        t_tran, final = transistor_wake(results[f"wake_{vg}"][0])
        error = abs(predicted["t_wake"] - t_tran) / t_tran * 100
        errors.append(error)
        tag = f"{vg:.1f}".replace(".", "p")
        printed[f"wake_model_us_vg{tag}"] = predicted["t_wake"] * 1e6
        printed[f"wake_tran_us_vg{tag}"] = t_tran * 1e6
        printed[f"wake_err_pct_vg{tag}"] = error
        for term in ("t_enable", "t_zdrv", "t_slew", "t_unwind", "t_linear"):
            printed[f"{term}_ns_vg{tag}"] = predicted[term] * 1e9
        printed[f"shift_model_mv_vg{tag}"] = model.level_shift(follower) * 1e3
        printed[f"shift_tran_mv_vg{tag}"] = (op["gate"] - op["vin"]) * 1e3
        printed[f"rout_model_ohm_vg{tag}"] = model.output_resistance(follower)
        printed[f"vth_mv_vg{tag}"] = follower.vth_v * 1e3
        printed[f"beta_ua_v2_vg{tag}"] = follower.beta_a_v2 * 1e6
        printed[f"i2_ua_vg{tag}"] = follower.i2_a * 1e6
        printed[f"crossover_mhz_vg{tag}"] = follower.crossover_hz / 1e6
        printed[f"loop_gain_db_vg{tag}"] = 20 * np.log10(follower.loop_gain)
        for line, value in sensitivity.items():
            printed[f"sens_{line}_vg{tag}"] = value
        if vg == LEVELS[0]:
            wake_model, wake_tran = predicted["t_wake"], t_tran
            slew_fall = model.slew_fall(slew, 1.2, 2.4)
            slew_rise = model.slew_rise(slew)
            follower_mid = follower
            sensitivity_low = sensitivity

    # rising edge: the fold's class-AB peak over Cc
    noise_white, noise_flicker, noise_exponent = fit_noise(results[f"devices_{LEVELS[0]}"][0])
    line_frequency, line_density = line_noise(results["line_noise"][0], sensitivity_low)
    noise = model.Noise(noise_white, noise_flicker, noise_exponent, model.gm2(follower_mid),
                        line_frequency, line_density)
    vn_model = model.gate_noise_rms(noise, follower_mid)
    vn_tran = need(results["noise"][1], "onoise_total", "noise")

    step = measure.read_raw(results["step"][0] / "step.raw")
    rise, fall, slower = measure.slew(np.real(step["time"]), np.real(step["v(gate)"]), 1.2, 2.4)

    print(f"wake_err_pct = {max(errors):.4g}")
    print(f"wake_model_us = {wake_model * 1e6:.4g}")
    print(f"wake_tran_us = {wake_tran * 1e6:.4g}")
    print(f"slew_model_vus = {min(slew_rise, slew_fall) / 1e6:.4g}")
    print(f"slew_tran_vus = {slower / 1e6:.4g}")
    print(f"slew_rise_model_vus = {slew_rise / 1e6:.4g}")
    print(f"slew_rise_tran_vus = {rise / 1e6:.4g}")
    print(f"slew_fall_model_vus = {slew_fall / 1e6:.4g}")
    print(f"slew_fall_tran_vus = {fall / 1e6:.4g}")
    print(f"fold_peak_ua = {fold_peak * 1e6:.4g}")
    print(f"vn_model_uvrms = {vn_model * 1e6:.4g}")
    print(f"vn_tran_uvrms = {vn_tran * 1e6:.4g}")
    print(f"noise_white_a2hz = {noise_white:.4g}")
    print(f"noise_flicker_a2 = {noise_flicker:.4g}")
    print(f"noise_af = {noise_exponent:.4g}")
    print(f"cc_pf = {cc * 1e12:.4g}")
    for name, value in printed.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, measure.MeasureError, ValueError, RuntimeError, KeyError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
