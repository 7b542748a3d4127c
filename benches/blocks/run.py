#!/usr/bin/env python3
# ------------------------------------------------------------------
# run.py    Block benches at the sign-off corners, as a record
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# corner: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt":      ("tt", 1.80,  27, "typical", "typical", "nom", "nom"),
    "ss_cold": ("ss", 1.71, -20, "high",    "high",    "high", "high"),
    "ff_hot":  ("ff", 1.89, 105, "low",     "low",     "low", "low"),
}

# crossings of the specification's ranges, run once with the short benches
CROSSINGS = {
    "ss_cold_rc_low":  ("ss", 1.71, -20, "low",     "low",     "low",  "low"),
    "ff_hot_rc_high":  ("ff", 1.71, 105, "high",    "high",    "high", "high"),
    "tt_r_low":        ("tt", 1.80,  27, "low",     "low",     "low",  "low"),
    "tt_r_high":       ("tt", 1.80,  27, "high",    "high",    "high", "high"),
}
CORNERS.update(CROSSINGS)
SHORT = ["tia", "outbuf", "bias", "frontend", "wellbias", "sqbias"]

BENCHES = ["frontend", "tia", "outbuf", "bias", "trimdac", "noise", "linearity",
           "linearity_channel", "wellbias", "sqbias"]
# benches run only when --benches names them
ON_REQUEST = ["step"]
LIB_LINE = re.compile(r"^\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", re.M)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.M)
SUPPLY_LINE = re.compile(r"^\.param\s+(vsupply|supply|vdd)\s*=\s*\S+\s*$", re.M)
# benches whose data files are measured here, as figure: file
SWEEPS = {
    "linearity": {"squarer_pct": "squarer.txt", "core_pct": "core.txt"},
    "linearity_channel": {"backend_pct": "backend.txt", "channel_pct": "channel.txt"},
}
# output noise groups of the noise bench, squarer devices by polarity and
# the devices of the squarer's rail control
SQUARER = "onoise_total.m.xdut.xopen.xcore.xsq.xm"
RAILS = "onoise_total.m.xdut.xopen.xsqb.x"
NOISE_GROUPS = {
    "squarer_n_flicker_pct": (SQUARER + "n", ".1overf"),
    "squarer_n_thermal_pct": (SQUARER + "n", ".id"),
    "squarer_p_flicker_pct": (SQUARER + "p", ".1overf"),
    "squarer_p_thermal_pct": (SQUARER + "p", ".id"),
    "rails_flicker_pct":     (RAILS, ".1overf"),
    "rails_thermal_pct":     (RAILS, ".id"),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
# figures a bench must print, since a failed meas or an empty echo only
# leaves a gap in the record
REQUIRED = {
    "sqbias": ("vddq_v", "vssq_v", "idle_p_ua", "idle_n_ua", "settle_us", "op_error_mv",
               "zp_dc_ohm", "zp_20meg_ohm", "zp_300meg_ohm",
               "zn_dc_ohm", "zn_20meg_ohm", "zn_300meg_ohm",
               "noise_p_uv", "noise_n_uv"),
    "wellbias": ("settle_nw_ns", "settle_out_ns", "vdd_minus_nw_v", "l_minus_vc_mv",
                 "r_minus_vc_mv", "loop_gain"),
    "trimdac": ("span_ua", "lsb_ua", "dnl_lsb", "inl_lsb", "cm32_ua",
                "mm_samples", "mm_lost", "rail_drift_mv", "mm_span_sigma_pct", "mm_dnl_lsb",
                "mm_inl_lsb"),
}


def models(corner):
    """The model includes signoff uses at this corner."""
    process, _, _, res, cap, pres, pcap = CORNERS[corner]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{pres}.spice",
             f"continuous/parameters_cap_{pcap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    head = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(head + [f".include {KIT}/{name}" for name in files])


def deck_for(text, corner):
    """Bench text with its corner lines replaced; each must be there once."""
    _, supply, temp, *_ = CORNERS[corner]
    for pattern, name in ((LIB_LINE, ".lib"), (TEMP_LINE, ".temp"), (SUPPLY_LINE, "supply .param")):
        if len(pattern.findall(text)) != 1:
            raise SystemExit(f"bench needs exactly one {name} line")
    text = LIB_LINE.sub(lambda m: models(corner), text)
    text = TEMP_LINE.sub(f".temp {temp}", text)
    return SUPPLY_LINE.sub(lambda m: f".param {m.group(1)} = {supply:.2f}", text)


def parse_figures(text):
    """The name = value lines of an ngspice log, without vector listings."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and not line.lstrip().startswith(("@", "v(", "i(")):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SystemExit(f"garbled figure: {line.strip()}") from None
    return figures


def check_figures(bench, figures):
    """Refuse a record with a required figure missing or a mismatch sample lost."""
    missing = [name for name in REQUIRED.get(bench, ()) if name not in figures]
    if missing:
        raise SystemExit(f"{bench}: no figure {', '.join(missing)}")
    if figures.get("mm_lost", 0) != 0:
        raise SystemExit(f"{bench}: {figures['mm_lost']:g} mismatch samples lost")


def noise_shares(figures):
    """Shares of the output noise power by group, from the noise summary."""
    total = figures.get("onoise_total")
    if not total:
        raise SystemExit("noise: no onoise_total in the summary")
    shares = {"total_uv": 1e6 * total}
    for name, (prefix, part) in NOISE_GROUPS.items():
        power = sum(value ** 2 for key, value in figures.items()
                    if key.startswith(prefix) and key.endswith(part))
        if power == 0:
            raise SystemExit(f"noise: no device matches {prefix}*{part}")
        shares[name] = 100 * power / total ** 2
    shares["rest_pct"] = 100 - sum(shares[name] for name in NOISE_GROUPS)
    return shares


def run(bench, corner):
    folder = os.path.join("build", "blocks", corner, bench)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(os.path.join("benches", "blocks", bench + ".sp")) as source:
        text = deck_for(source.read(), corner)
    with open(deck, "w") as out:
        out.write(text)
    # The kit's own ngspice settings, which signoff's runs use as well; the
    # deck runs in its folder, so includes are found through sourcepath.
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                  f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=7200)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    figures = parse_figures(done.stdout)
    if done.returncode != 0 or not figures:
        raise SystemExit(f"{bench} at {corner}: ngspice failed or printed no figure, see {folder}/run.log")
    try:
        check_figures(bench, figures)
    except SystemExit as error:
        raise SystemExit(f"{error} at {corner}, see {folder}/run.log") from None
    for name, data in SWEEPS.get(bench, {}).items():
        try:
            table = measure.read_table(os.path.join(folder, data), ("vx", "vy", "vout"))
            figures[name] = measure.dcsweep_figures(table)["nonlinearity_pct"]
        except measure.MeasureError as error:
            raise SystemExit(f"{bench} at {corner}: {error}") from None
    if bench == "noise":
        figures = noise_shares(figures)
    if bench == "linearity":
        figures["adders_share_pct"] = figures["core_pct"] - figures["squarer_pct"]
    if bench == "linearity_channel":
        figures["frontend_share_pct"] = figures["channel_pct"] - figures["backend_pct"]
    return figures


def table(bench, corners, results):
    names = []
    for corner in corners:
        names += [name for name in results[(bench, corner)] if name not in names]
    print()
    print(bench)
    print("-" * len(bench))
    print()
    print("| figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for name in names:
        cells = []
        for corner in corners:
            value = results[(bench, corner)].get(name)
            cells.append("missing" if value is None else f"{value:.4g}")
        print(f"| {name} | " + " | ".join(cells) + " |")


def main(argv):
    parser = argparse.ArgumentParser(description="Run block benches and print their record.")
    parser.add_argument("corners", nargs="*", help="corners (default: the three sign-off ones)")
    parser.add_argument("--crossings", action="store_true", help="also the short benches at the crossings")
    parser.add_argument("--benches", help="comma-separated subset of the benches")
    args = parser.parse_args(argv)
    crossings = args.crossings
    benches = args.benches.split(",") if args.benches else BENCHES
    for bench in benches:
        if bench not in BENCHES + ON_REQUEST:
            raise SystemExit(f"unknown bench {bench}")
    corners = args.corners or [name for name in CORNERS if name not in CROSSINGS]
    for corner in corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}")
    jobs = [(bench, corner) for bench in benches for corner in corners]
    short = [bench for bench in SHORT if bench in benches]
    if crossings:
        jobs += [(bench, corner) for bench in short for corner in CROSSINGS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    print("Block bench record")
    print("==================")
    print()
    print("Written by benches/blocks/run.py (make blocks) from the block benches, on the schematic.")
    print("Each table gives one bench's printed figures at the corners it was run at.")
    left = [bench for bench in BENCHES if bench not in benches]
    if left:
        print(f"These benches were not run for this record: {', '.join(left)}.")
    for bench in benches:
        table(bench, corners, results)
    if crossings:
        print()
        print("Crossings")
        print("=========")
        print()
        print("The short benches at the crossings of the supply, temperature and passive ranges:")
        for name, (process, supply, temp, res, *_rest) in CROSSINGS.items():
            print(f"{name} is {process} at {supply:.2f} V and {temp} C with {res} resistors "
                  f"and capacitors.")
        for bench in short:
            table(bench, list(CROSSINGS), results)


if __name__ == "__main__":
    main(sys.argv[1:])
