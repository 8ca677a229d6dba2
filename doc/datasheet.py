# ----------------------------------------------------------------------------------------------------------
# datasheet.py   writes doc/datasheet.md from the sign-off reports
# ----------------------------------------------------------------------------------------------------------
#
# python3 doc/datasheet.py: reads the last whole sign-off run (build/signoff/numir and build/signoff/shaper, as
# make test leaves them), the limits and configuration in signoff/, signoff/pending, the netlists in build/netlist
# and the trim levels in bench/levels.tcl. A report or figure that is missing stops it.

import csv
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "numir")
SHAPER_RUN = os.path.join(ROOT, "build", "signoff", "shaper")
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]


def fail(message):
    sys.exit(f"datasheet: {message}")


def need(path):
    if not os.path.exists(path):
        fail(f"{os.path.relpath(path, ROOT)} is missing: run make test first")
    return path


def read_text(path):
    with open(need(path)) as f:
        return f.read()


# ---- Inputs ----

def load_rows():
    rows = []
    for name in ("numir.limits.toml", "numir.toml"):
        with open(need(os.path.join(ROOT, "signoff", name)), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def load_corners():
    with open(need(os.path.join(ROOT, "signoff", "numir.limits.toml")), "rb") as f:
        return tomllib.load(f)["corner"]


def load_values(run):
    values = {}
    with open(need(os.path.join(run, "spec", "values.csv")), newline="") as f:
        for r in csv.DictReader(f):
            values.setdefault(r["row"], []).append(r)
    return values


def load_report(run):
    with open(need(os.path.join(run, "report.json"))) as f:
        return json.load(f)


def figures(path):
    """The 'name = number' lines of a bench log (anything after the number is left), as a dict."""
    out = {}
    for line in read_text(path).splitlines():
        m = re.match(r"^([a-z0-9_]+)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def bench_figures(bench, corner):
    folder = os.path.join(RUN, "spec", bench, corner)
    for log in ("command.log", "run.log"):
        if os.path.exists(os.path.join(folder, log)):
            return figures(os.path.join(folder, log))
    return None


def sample_figures(bench):
    out = []
    folder = os.path.join(RUN, "spec", bench)
    if os.path.isdir(folder):
        for name in sorted(os.listdir(folder)):
            if name.startswith("tt_sample_"):
                out.append(bench_figures(bench, name) or {})
    return out


def pending():
    out = []
    for line in read_text(os.path.join(ROOT, "signoff", "pending")).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        out.append((key, reason.strip()))
    return out


def trim_levels():
    text = read_text(os.path.join(ROOT, "bench", "levels.tcl"))
    levels = dict(re.findall(r"set ::numir::tx::(\w+)\s+(\S+)", text))
    return {k: float(v) for k, v in levels.items()}


GENERATED = {"doc/datasheet.md", "doc/numir_pulse_tt.png", "doc/numir_psd_corners.png"}


def commit():
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "diff", "--name-only", "HEAD"], capture_output=True, text=True,
                                 check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    changed = [c for c in changed if c not in GENERATED]
    return f"commit {head}" + (f", with local changes to {', '.join(changed)}" if changed else "")


# ---- Formatting ----

def num(v, digits=3):
    if v is None:
        return "none"
    if abs(v) >= 1000:
        return f"{v:,.0f}"
    return f"{v:.{digits}g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{num(low)} to {num(high)}"
    if low is not None:
        return f">= {num(low)}"
    if high is not None:
        return f"<= {num(high)}"
    return "figure only"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


WITH_SHAPER = {"tx", "startup", "shaper", "shaper_ac", "trim_sweep"}
NO_CORNERS = {"logic", "flow"}


def source_of(bench):
    if bench == "model":
        return "model, fitted on the extracted shaper"
    if bench == "logic":
        return "RTL and gate level, Icarus"
    if bench == "flow":
        return "routed logic"
    if bench == "numir_shaper":
        return "drawn layout"
    if bench in WITH_SHAPER:
        return "shaper extracted, other leaves schematic"
    return "schematic"


def electrical(rows, values, report):
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    out = []
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        cells = []
        if bench == "numir_shaper":
            area = [float(e["value"]) for e in values.get(row["name"], [])]
            cells = [num(area[0]) if area else "none"] + [""] * (len(CORNERS) - 1)
            spread = ""
        else:
            for c in CORNERS:
                if bench in NO_CORNERS and c != "tt":
                    cells.append("")
                    continue
                logged = bench_figures(bench, c)
                cells.append(num(logged[name]) if logged and name in logged else "none")
            samples = [f[name] for f in sample_figures(bench) if name in f]
            spread = f"{num(min(samples))} to {num(max(samples))}" if samples else ""
        judged = "one run" if bench in NO_CORNERS or bench == "numir_shaper" else \
            (", ".join(row["corners"]) if "corners" in row else "all")
        if row.get("samples"):
            judged = f"mismatch, {row['samples']} samples"
        item = items.get(row["name"])
        if row.get("stretch"):
            status = "stretch, figure only" if "min" not in row and "max" not in row else "stretch"
        elif item is None:
            status = "not run"
        elif item["status"] == "pass":
            status = "met"
        else:
            status = "open" if "pending" in item else "failed"
        out.append([row.get("about", row["name"]), limit_text(row), row.get("unit", ""), judged] + cells +
                    [spread, source_of(bench), status])
    return out


def tx_further():
    names = [("f_high_ghz", "Upper -10 dB edge", "GHz"), ("duration_ns", "90% energy duration", "ns"),
             ("peak_ghz_low", "Spectral peak, V_CON low", "GHz"), ("vpp_mv_low", "Amplitude, V_CON low", "mV"),
             ("feedthrough_mv", "Clock feedthrough at ANT, peak to peak", "mV"),
             ("power_low_mw", "Average power, V_CON low", "mW"), ("impulse_fwhm_ps", "Impulse FWHM at IMP", "ps"),
             ("vn_trim_v", "Trim code VN", "V"), ("trim_at_limit", "Trim at the end of its range", "")]
    logs = {c: bench_figures("tx", c) or {} for c in CORNERS}
    out = []
    for key, label, unit in names:
        out.append([label, unit] + [num(logs[c].get(key)) if key in logs[c] else "none" for c in CORNERS])
    return out


def model_tables():
    params, currents, lines = [], [], []
    tx = {c: bench_figures("tx", c) or {} for c in CORNERS}
    vdd = {c["name"]: c["vdd"] for c in load_corners()}
    for c in CORNERS:
        m = bench_figures("model", c)
        if m is None or "peak_error_pct" not in m:
            params.append([c] + ["none"] * 11)
            currents.append([c] + ["none"] * 7)
            lines.append([c, "none", "none"])
            continue
        params.append([c, num(m["impulse_amp_v"]), num(m["impulse_fwhm_ps"]), num(m["impulse_rise_ps"]),
                       num(m["impulse_fall_ps"]), num(m["impulse_delay_ps"]), num(m["fit_high_rms_db"], 2),
                       num(m["fit_driver_rms_db"], 2), num(m["driver_gain_6g3_db"]), num(m["model_peak_ghz"]),
                       num(m["transistor_peak_ghz"]), num(m["peak_error_pct"], 2)])
        static = m["bias_current_high_ma"] + m["shaper_current_high_ma"] + m["driver_current_high_ma"]
        total = tx[c].get("power_mw", 0.0) / vdd[c] if "power_mw" in tx[c] else None
        rest = num(total - static) if total is not None else "none"
        currents.append([c, num(m["bias_current_high_ma"]), num(m["shaper_current_high_ma"]),
                         num(m["shaper_current_low_ma"]), num(m["driver_current_high_ma"]), num(static),
                         num(total) if total is not None else "none", rest])
        lines.append([c, num(m["line_power_dbm"]), num(m["line_freq_ghz"])])
    return params, currents, lines


def device_area(path):
    """Sum of the device areas of a netlist (um2): cap_cmim and resistor bodies, MOS gates with their diffusion."""
    total = 0.0
    for line in read_text(path).splitlines():
        w = re.search(r"\bw=([0-9.eE+-]+)(u?)", line)
        l = re.search(r"\bl=([0-9.eE+-]+)(u?)", line)
        if not (w and l):
            continue
        wv = float(w.group(1)) * (1 if w.group(2) else 1e6)
        lv = float(l.group(1)) * (1 if l.group(2) else 1e6)
        if "cap_cmim" in line or "rppd" in line or "rsil" in line:
            total += wv * lv
        elif "sg13_lv_" in line:
            total += wv * (lv + 1.0)
    return total


def area():
    shaper = None
    for e in load_values(RUN).get("core_area", []):
        shaper = float(e["value"])
    if shaper is None:
        fail("no area of the drawn shaper (row core_area) in the run")
    net = os.path.join(ROOT, "build", "netlist")
    ratio = shaper / device_area(os.path.join(net, "numir_shaper.spice"))
    rows = [["numir_shaper", num(shaper), "drawn layout (Magic)"]]
    total = shaper
    for cell in ("numir_impgen", "numir_bias", "numir_driver"):
        a = ratio * device_area(os.path.join(net, f"{cell}.spice"))
        rows.append([cell, num(a), f"device area x {ratio:.2f}, the drawn shaper's ratio"])
        total += a
    decap = ratio * device_area(os.path.join(ROOT, "cells", "numir_tx.spice"))
    rows.append(["numir_decap", num(decap), f"device area x {ratio:.2f}"])
    total += decap
    flow = flow_die_area()
    rows.append(["numir_ctrl", num(flow), "die of the routed logic (stock flow)"])
    total += flow
    rows.append(["numir_tx", num(total), "sum, before the top-level wiring"])
    return rows


def flow_die_area():
    """Die area of the routed logic from the flow's metrics (finish__design__die__area), um2."""
    for dirpath, _, files in os.walk(os.path.join(RUN, "spec", "flow")):
        for name in files:
            if name.endswith(".json"):
                with open(os.path.join(dirpath, name)) as f:
                    try:
                        data = json.load(f)
                    except json.JSONDecodeError:
                        continue
                if isinstance(data, dict) and "finish__design__die__area" in data:
                    return float(data["finish__design__die__area"])
    fail("no finish__design__die__area in the flow's metrics")


# ---- The document ----

def main():
    rows = load_rows()
    values = load_values(RUN)
    report = load_report(RUN)
    levels = trim_levels()
    corners = load_corners()
    params, currents, lines = model_tables()
    out = []
    w = out.append

    w("# NUMIR datasheet")
    w("")
    w(f"This page is generated by doc/datasheet.py (make datasheet) from the sign-off reports of one whole run "
      f"(make test, {commit()}), the model's parameters and signoff/pending. Do not edit it by hand.")
    w("")
    w("## 1. Description")
    w("")
    w("NUMIR is a 1.2 V impulse-radio UWB transmitter for IHP SG13G2. Each one bit of on-off data at 200 MHz "
      "fires an impulse that a chain of five RC differentiators and four common-source amplifiers shapes into a "
      "Gaussian-derivative pulse, which a self-biased driver delivers to a 50 ohm antenna port. The amplifiers' "
      "current-source loads are steered by V_CON between triode and saturation, which selects the derivative "
      "order (after \"Compact CMOS IR-UWB transmitter using variable-order Gaussian pulse generator\"). A delay "
      "trim (VN, VP) sets the impulse width once per die.")
    w("")
    w("```")
    w(" CLK DATA TEST RST_N            VN VP               VCON")
    w("   |    |    |    |              |  |                 |")
    w(" +-v----v----v----v-+  DQ  +-----v--v-----+  IMP  +----v---------+  SH  +--------------+")
    w(" | numir_ctrl       |----->| numir_impgen |------>| numir_shaper |----->| numir_driver |--> ANT")
    w(" | retime, PRBS10   | CLK->| AND3 impulse |       | 5 CR, 4 amps |      | 5 stages, 6pF|")
    w(" +------------------+      +--------------+       +------^-------+      +------^-------+")
    w("                                                         |    numir_bias       |")
    w("                                                         +---- NBIAS PBIAS ----+")
    w("```")
    w("")
    w("## 2. Pins")
    w("")
    w("The pins of numir_tx are listed below.")
    w("")
    w(table(["Pin", "Direction", "Level", "Function"], [
        ["VDD, VSS", "supply", "1.2 V +-5%", "one supply for every block"],
        ["CLK", "in", "CMOS, 200 MHz", "each rising edge that finds DQ high fires one pulse"],
        ["DATA", "in", "CMOS", "launched on a rising CLK edge, taken on the next falling edge, fired on the rising edge after"],
        ["TEST", "in", "CMOS", "1 selects the internal PRBS10 (x^10 + x^7 + 1) in place of DATA"],
        ["RST_N", "in", "CMOS, low active", "clears DQ and seeds the PRBS, asserted asynchronously, released on the second falling edge"],
        ["VCON", "in", "analog, static", f"VCON_HIGH = {levels['vcon_high']} V (higher order, the binding rows), "
                                          f"VCON_LOW = {levels['vcon_low']} V, the same at every corner"],
        ["VN, VP", "in", "analog, static", f"delay trim, VP = VDD - VN, VN from {levels['vn_min']} V to VDD "
                                           "(VDD gives the narrowest impulse)"],
        ["ANT", "out", "AC-coupled through 6 pF", "to the antenna through the pad, see section 9"]]))
    w("")
    w("## 3. Operating conditions")
    w("")
    w("Every figure is taken at the five corners below. Passives follow the kit's corners (wcs worst case, bcs "
      "best case).")
    w("")
    w(table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
            [[c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typ"), c.get("cap", "typ")] for c in corners]))
    w("")
    w("## 4. Electrical characteristics")
    w("")
    w("The rows of the specification and of the project are listed with the figure at each corner, the spread "
      "over the ten-sample mismatch run at tt, and the netlist that produced it. The drawn shaper is simulated "
      "extracted (capacitance only) and every other leaf on schematic with its wire-load estimates. The column "
      "Judged names the corners that the row's limit applies to; a figure at another corner is given for "
      "information. None marks a run that gave no value, and open a row that stands in section 10.")
    w("")
    w("The spectral rows are read on a 5 ns slot around the third of the five ones of the record 1111101001, "
      "less the mean of the same record's zero-bit periods, and the -10 dB edges on the contiguous band around "
      "the peak. That mean removes the clock feedthrough, which leaves ANT as lines at multiples of 200 MHz, and "
      "part of the preceding pulses' tails, so the 2 GHz figures are not those of an isolated pulse.")
    w("")
    w(table(["Row", "Limit", "Unit", "Judged"] + CORNERS + ["Mismatch", "Netlist", "Status"],
            electrical(rows, values, report)))
    w("")
    w("Further figures of bench tx at each corner are listed below. They gate nothing.")
    w("")
    w(table(["Figure", "Unit"] + CORNERS, tx_further()))
    w("")
    w("The judged pulse at tt is shown at both V_CON levels, and its PSD at every corner that gave a record.")
    w("")
    w("![Pulse at tt](numir_pulse_tt.png)")
    w("")
    w("![PSD at the five corners](numir_psd_corners.png)")
    w("")
    w("## 5. Current by block")
    w("")
    w("The static currents are read at the operating point of bench model (each block on its own supply branch, "
      "V_CON high unless named). The total is the mean supply current of bench tx over five ones at 200 MHz, and "
      "the rest is the impulse generator's and the logic's switching current.")
    w("")
    w(table(["Corner", "numir_bias (mA)", "numir_shaper (mA)", "numir_shaper, V_CON low (mA)", "numir_driver (mA)",
             "Static sum (mA)", "Total at 200 MHz (mA)", "Rest (mA)"], currents))
    w("")
    w("## 6. Area")
    w("")
    w("The drawn shaper's area is measured on its layout. The other blocks are estimated from the device areas of "
      "their netlists, scaled by the ratio of the drawn shaper's area to its own device area.")
    w("")
    w(table(["Block", "Area (um2)", "Source"], area()))
    w("")
    w("![Drawn shaper](numir_shaper_layout.png)")
    w("")
    w("## 7. Real-number model")
    w("")
    w("model/numir_tx.sv has the ports of numir_tx with VCON as a real input and ANT as a real output (volts into "
      "the 50 ohm port). It contains numir_ctrl as RTL. Each rising CLK edge that finds DQ high fires a trapezoid "
      "impulse, which passes the shaper's fitted poles and zeros at the V_CON level of that edge and the driver's "
      "into the port. The sections run at a 1 ps step through the bilinear transform. The parameters are read from "
      "the file named by +numir_params (model/numir_tx_tt.params by default, written by make model at tt). Bench "
      "model fits them at each corner after trimming for itself, from the impulse at IMP of one transistor record "
      "and an AC run of the chain. The table gives the fitted parameters and the model's spectral peak against the "
      "transistors' on the same burst (row model_agreement). The poles and zeros of each corner are listed in "
      "numir_tx.params in that corner's folder under build/signoff/numir/spec/model, and those of tt in "
      "model/numir_tx_tt.params.")
    w("")
    w(table(["Corner", "Impulse (V)", "FWHM (ps)", "Rise (ps)", "Fall (ps)", "Delay (ps)", "Shaper fit (dB rms)",
             "Driver fit (dB rms)", "Driver gain at 6.3 GHz (dB)", "Model peak (GHz)", "Transistor peak (GHz)",
             "Error (%)"], params))
    w("")
    w("## 8. Discrete spectral lines")
    w("")
    w("The model's record of the first 1,024 pulses of the PRBS10 (TEST = 1) has lines at multiples of 200 MHz, "
      "since on-off keying has a mean. The strongest power in any 1 MHz is listed with its frequency. It is a "
      "figure of the model, without a limit.")
    w("")
    w(table(["Corner", "Line power in 1 MHz (dBm)", "At (GHz)"], lines))
    w("")
    w("## 9. Antenna port and pad")
    w("")
    w("The IP has no ESD protection at ANT. The pad must provide it, and must not conduct while ANT swings within "
      "-0.6 V to +0.6 V around 0 V (the port is AC-coupled and carries up to 1.2 Vpp at fast_cold). The pad and "
      "its protection together must load ANT with no more than 200 fF, the capacitance that the benches load the "
      "port with. The benches supply the chip through two VDD and four VSS bond wires (0.5 nH and 0.25 nH, "
      "bench/package.spice). ANT returns its current through VSS, so fewer ground wires raise the clock "
      "feedthrough at ANT.")
    w("")
    w("## 10. What is not met")
    w("")
    w("Every item of signoff/pending is listed below with its reason. Only a sign-off run that ends SIGNOFF PASS "
      "signs the IP off.")
    w("")
    w(table(["Item", "Reason"], [[k, r.replace("|", "/")] for k, r in pending()]))
    w("")
    with open(os.path.join(ROOT, "doc", "datasheet.md"), "w") as f:
        f.write("\n".join(out))


if __name__ == "__main__":
    main()
