"""Quad and chain figures of the extracted cells with device widths scaled, for the study of the
gap over mismatch (Design notes, duq_nor25_1, Against mismatch)."""

import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from duqshift import chain, characterise, corners, quad

DRIVER = "sg13g2_buf_2"
CELLS = (quad.DIVIDER, quad.NOR, chain.ISOLATION, chain.SHIFTER, DRIVER)
OUTPUTS = tuple(name.upper() for name in quad.OUTPUTS)
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\b")
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")
# the rows that judge the chain against the highest VDDH
HIGH_VDDH_ROW = "chain_width_high_vddh"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    nor_nmos: float = 1.0
    nor_pmos: float = 1.0
    outputs: float = 1.0

    @classmethod
    def parse(cls, text):
        try:
            factors = [float(part) for part in text.split(":")]
        except ValueError:
            raise StudyError(f"variant {text}: factors must be numbers, NMOS:PMOS:OUTPUTS") \
                from None
        if len(factors) != 3 or min(factors) <= 0:
            raise StudyError(f"variant {text}: three positive factors, NMOS:PMOS:OUTPUTS")
        return cls(*factors)

    @property
    def label(self):
        return f"{self.nor_nmos:g}:{self.nor_pmos:g}:{self.outputs:g}"


def scale(text, variant):
    """The netlist with the NOR's NMOS and PMOS and the divider's output inverters widened.
    Drain areas and wiring stay as extracted."""
    lines, cell = [], None
    touched = {"nor_nmos": 0, "nor_pmos": 0, "outputs": 0}
    for line in text.splitlines():
        opening = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opening:
            cell = opening.group(1)
        device = DEVICE.match(line)
        factor = 1.0
        if device and cell == quad.NOR:
            key = "nor_nmos" if device.group(3) == "sg13_lv_nmos" else "nor_pmos"
            factor = getattr(variant, key)
            touched[key] += 1
        elif device and cell == quad.DIVIDER and {device.group(1), device.group(2)} & set(OUTPUTS):
            factor = variant.outputs
            touched["outputs"] += 1
        if factor != 1.0:
            if not WIDTH.search(line):
                raise StudyError(f"{cell}: no width in '{line}'")
            line = WIDTH.sub(lambda width: f"w={float(width.group(1)) * factor:.4f}u", line)
        lines.append(line)
    for key, count in touched.items():
        if getattr(variant, key) != 1.0 and count == 0:
            raise StudyError(f"the netlist has no device that {key} scales")
    return "\n".join(lines) + "\n"


def read_cells(folder):
    texts = []
    for cell in CELLS:
        path = os.path.join(folder, f"{cell}.spice")
        if not os.path.isfile(path):
            raise StudyError(f"{path}: no such file; make extract writes it")
        with open(path) as handle:
            texts.append(handle.read())
    return "\n".join(texts)


def header(path, corner, seed=None):
    title = f"{corner.name}" + (f" sample {seed}" if seed else "")
    with open(path, "w") as handle:
        handle.write("\n".join(characterise._header(title, corner, seed=seed)) + "\n")
    return path


def quad_run(folder, netlist, corner, seed):
    os.makedirs(folder, exist_ok=True)
    bench = quad.Bench(header(os.path.join(folder, "header.spice"), corner, seed), netlist,
                       folder, corner.vdd, corner.params["quad_clk_mhz"],
                       1e-12 * corner.params["ramp_ps"], 1e-15 * corner.params["unit_load_ff"])
    phases, _ = bench.run()
    return phases


def chain_run(folder, netlist, corner, vddh):
    os.makedirs(folder, exist_ok=True)
    bench = chain.Bench(header(os.path.join(folder, "header.spice"), corner), netlist, folder,
                        corner.vdd, corner.params["chain_clk_mhz"],
                        1e-12 * corner.params["ramp_ps"], 1e-15 * corner.params["unit_load_ff"],
                        driver=DRIVER, vddh=vddh)
    phases, _ = bench.run()
    return phases


def below_mean(values):
    """Mean less 3 sigma, with the sample's standard deviation."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no sigma")
    return statistics.mean(values) - 3 * statistics.stdev(values)


def above_mean(values):
    return 2 * statistics.mean(values) - below_mean(values)


def high_vddh(specification):
    for row in specification.get("spec", []):
        if row.get("name") == HIGH_VDDH_ROW:
            try:
                return float(row["at"]["vddh"][0])
            except (KeyError, IndexError, TypeError, ValueError):
                break
    raise StudyError(f"the specification has no vddh in the row {HIGH_VDDH_ROW}")


def row(variant, nominal, samples, chains):
    """One line of the table; chains holds the chain runs in the order of its last column."""
    gaps = [phases.gap_min_ps for phases in samples]
    errors = [phases.phase_error_deg for phases in samples]
    width = " / ".join(f"{phases.width_error_pct:.2f}" for phases in chains)
    return (f"| {variant.label} | {nominal.phase_error_deg:.2f} / {nominal.width_error_pct:.2f} / "
            f"{nominal.gap_min_ps:.2f} | {statistics.mean(gaps):.2f}, "
            f"{statistics.stdev(gaps):.2f}, {below_mean(gaps):.2f}, "
            f"{sum(gap < 0 for gap in gaps)} | {above_mean(errors):.2f} | "
            f"{chains[0].phase_error_deg:.2f} | {width} |")


def study(variants, cells, work, samples, jobs):
    work = os.path.abspath(work)
    typical, slow = corners.corner("tt"), corners.corner("ss")
    top = high_vddh(corners.read_specification())
    conditions = [(typical, typical.vddh), (typical, top), (slow, slow.vddh), (slow, top)]
    lines = ["| NMOS:PMOS:outputs | Phase / width / gap at tt | Gap over mismatch: mean, sigma, "
             "mean less 3 sigma, samples under 0 (ps) | Phase error over mismatch, 3 sigma "
             "(degrees) | Chain phase at tt (degrees) | Chain width at tt, tt 3.6 V, ss, ss "
             "3.6 V (points) |", "|---|---|---|---|---|---|"]
    with ProcessPoolExecutor(jobs) as pool:
        pending = []
        for variant in variants:
            folder = os.path.join(work, variant.label.replace(":", "_"))
            os.makedirs(folder, exist_ok=True)
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(scale(cells, variant))
            nominal = pool.submit(quad_run, os.path.join(folder, "quad"), netlist, typical, None)
            runs = [pool.submit(quad_run, os.path.join(folder, f"quad_{seed}"), netlist,
                                typical, seed) for seed in range(1, samples + 1)]
            chains = [pool.submit(chain_run,
                                  os.path.join(folder, f"chain_{corner.name}_{vddh:g}"), netlist,
                                  corner, vddh) for corner, vddh in conditions]
            pending.append((variant, nominal, runs, chains))
        for variant, nominal, runs, chains in pending:
            lines.append(row(variant, nominal.result(), [run.result() for run in runs],
                             [run.result() for run in chains]))
            print(lines[-1], flush=True)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("variants", nargs="+", help="NMOS:PMOS:OUTPUTS width factors")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/scaled")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)
    try:
        variants = [Variant.parse(text) for text in options.variants]
        lines = study(variants, read_cells(options.extracted), options.work, options.samples,
                      options.jobs)
    except (StudyError, quad.QuadError, characterise.CharacteriseError,
            corners.CornerError) as error:
        sys.exit(f"scaled: {error}")
    with open(os.path.join(options.work, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
