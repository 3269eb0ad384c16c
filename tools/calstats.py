#!/usr/bin/env python3
"""Ripple ratio of the calibration over many offset draws of the real-number model"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

MISMATCH_LIBS = {"lv": "sg13g2_moslv_mismatch.lib", "hv": "sg13g2_moshv_mismatch.lib"}
DEFAULT_DRAWS = 400
IDLE = 1e-3


def input_devices(netlist_text):
    """Oxide, polarity, width and length in um and copies of the slice's NMOS and PMOS inputs (XMN1 and XMP1)

    The kit draws one threshold per instance over m * w * l, so fingers do
    not change the area.
    """
    body = re.search(r"(?ims)^\.subckt\s+slice\s.*?^\.ends", netlist_text)
    if not body:
        raise BenchError("the netlist holds no subcircuit slice")
    devices = {}
    for name in ("XMN1", "XMP1"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_(lv|hv)_(nmos|pmos))\s+(.*)$", body[0])
        if not line:
            raise BenchError(f"the slice has no input device {name}")
        microns = dict(re.findall(r"\b([wl])\s*=\s*([0-9.]+)u\b", line[4]))
        copies = re.search(r"\bm\s*=\s*([0-9]+)\b", line[4])
        if set(microns) != {"w", "l"}:
            raise BenchError(f"no width or length in um in '{line[0].strip()}'")
        width, length = float(microns["w"]), float(microns["l"])
        count = int(copies[1]) if copies else 1
        devices[name] = (line[2], line[3], width, length, count)
    return devices


def pelgrom(model_folder, oxide, polarity):
    """The kit's delvto mismatch coefficient of a device family, in V um"""
    path = Path(model_folder) / MISMATCH_LIBS[oxide]
    text = path.read_text(errors="replace")
    name = f"sg13g2_{oxide}_{polarity}_delvto_mm"
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not match:
        raise BenchError(f"{path} has no {name}")
    return float(match[1])


def slice_sigma(coefficient_n, area_n, coefficient_p, area_p, gm_n, gm_slice):
    """Offset sigma of one slice from its input pairs' threshold mismatch, in V

    A slice's offset is the threshold difference of each input pair weighted
    by that pair's share of the slice Gm. Each pair's difference has sqrt(2)
    times the sigma of one device, which is the coefficient over sqrt(area).
    """
    if not 0 < gm_n < gm_slice:
        raise BenchError(f"the NMOS input reads a Gm of {gm_n:g} S against {gm_slice:g} S for the slice")
    share_n = gm_n / gm_slice
    sigma_n = coefficient_n / math.sqrt(area_n)
    sigma_p = coefficient_p / math.sqrt(area_p)
    return math.sqrt(2 * (sigma_n * share_n) ** 2 + 2 * (sigma_p * (1 - share_n)) ** 2)


def draws_from(environment):
    text = environment.get("CALSTATS_DRAWS", str(DEFAULT_DRAWS))
    if not re.fullmatch(r"[1-9][0-9]*", text.strip()):
        raise BenchError(f"CALSTATS_DRAWS must be a positive integer, not '{text}'")
    return int(text)


def main():
    # find the run
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    except (KeyError, ValueError) as problem:
        sys.exit(f"calstats: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and PDK_ROOT must be set ({problem})")

    try:
        draws = draws_from(os.environ)
        header_text = header.read_text()
        if re.search(r"(?im)^\.lib\s+\S+\s+\S+_mismatch\s*$", header_text):
            raise BenchError("calstats runs without mismatch, but the header draws a sample")

        # block and calibration run
        values, seconds = model_bench.transistor_values(folder, header, netlist)
        params = {"fclk": 10e3} | model_bench.slice_parameters(values)
        floor, _, _ = model_bench.calibrated_ripple(folder / model_bench.TRANSIENT, 0.5 * vdd, params["fclk"], model_bench.need(values, "tstop"))

        # offset sigma from the kit's coefficients
        devices = input_devices(netlist.read_text(errors="replace"))
        oxide_n, polarity_n, width_n, length_n, count_n = devices["XMN1"]
        oxide_p, polarity_p, width_p, length_p, count_p = devices["XMP1"]
        gm_n = model_bench.need(values, "gmn")
        gm_slice = sum(params[f"gm{k}"] for k in range(model_bench.SLICES)) / model_bench.SLICES
        sigma = slice_sigma(pelgrom(kit, oxide_n, polarity_n), count_n * width_n * length_n,
                            pelgrom(kit, oxide_p, polarity_p), count_p * width_p * length_p, gm_n, gm_slice)

        # model over the draws
        for k in range(model_bench.SLICES):
            params.pop(f"vos{k}")
        params |= {"floor": floor, "sigma": sigma, "tidle": IDLE, "tsettle": model_bench.SETTLE}
        model_bench.write_params(folder / "calstats.params", params)
        print(f"calstats: {draws} draws of the model", flush=True)
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_model.py"), "--params", str(folder / "calstats.params"),
                               "--out", str(folder / "model"), "--draws", str(draws), "--seed", "1"],
                              cwd=ROOT, stdout=subprocess.PIPE, text=True)
        if done.returncode != 0:
            raise BenchError(f"the model failed ({done.returncode})")
        figures = model_bench.model_figures(done.stdout)
        missing = [name for name in ("ripple_ratio", "ripple_uncal_mean_mv", "ripple_cal_mean_mv", "draws") if name not in figures]
        if missing:
            raise BenchError(f"the model printed no {', '.join(missing)}")
        if int(figures["draws"]) != draws:
            raise BenchError(f"the model ran {figures['draws']:g} draws, not {draws}")
    except (OSError, ValueError, BenchError) as problem:
        sys.exit(f"calstats failed: {problem}")

    # report
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"gm_nmos_input = {gm_n:.6g}")
    print(f"sigma_mv = {1e3 * sigma:.4g}")
    print(f"cpu_blocks_s = {seconds:.1f}")
    print(f"floor_mv = {1e3 * floor:.4g}")
    print(f"draws = {draws}")
    print(f"ripple_uncal_mean_mv = {figures['ripple_uncal_mean_mv']:.4g}")
    print(f"ripple_cal_mean_mv = {figures['ripple_cal_mean_mv']:.4g}")
    print(f"ripple_ratio = {figures['ripple_ratio']:.4g}")


if __name__ == "__main__":
    main()
