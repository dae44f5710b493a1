"""LMS bench: the calibration engine on the model, from Wb = Wf = 1/2, over gain and mismatch errors."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import icarus  # noqa: E402

BENCH = ROOT / "tb" / "lms_tb.sv"
UNIT = 2.0 ** -18
BAND = 2.0 ** -12
JOBS = 3

# Finite-gain errors and capacitor mismatch of the stage, every pair of the two lists
EFG = (0.001, 0.01, 0.03)
EM = (-0.03, -0.01, -0.002, 0.002, 0.01, 0.03)

# Stage noise a cycle in units of Vref. The capacitors' kT/C at 27 C (91 uV on C1 + C2 at the
# sample, 223 uV a cycle at the output from the next sample and CH) spreads the tenth residue
# as much as 1.37e-4 does at the sample and in every cycle. Less noise leaves part of the
# back-end quantisation undithered and Wb biased.
NOISE_RMS = 1.4e-4

KIND_NAMES = {1: "x2_pos", 2: "x2_neg", 3: "x2_zero", 4: "half"}
UPDATES = {"wb": (1, 2), "wf": (4,)}


def true_coefficients(efg, em):
    """Wb and Wf of a stage with V(k) = (1 - efg)[(2 + em) V(k-1) - (1 + em) D(k)]."""
    return 1 / ((1 - efg) * (2 + em)), (1 + em) / (2 + em)


def parse(text):
    """Calibration length and the per-conversion coefficients that lms_tb printed."""
    length = None
    rows = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "calibration" and len(words) == 2:
                length = int(words[1])
            elif words[0] == "update" and len(words) == 6:
                index, kind, wb, wf, offset = (int(word) for word in words[1:])
                if index != len(rows) + 1 or kind not in KIND_NAMES:
                    raise ValueError
                rows.append({"kind": kind, "wb": wb * UNIT, "wf": wf * UNIT, "offset": offset * UNIT})
            elif words[0] == "done" and len(words) == 2:
                if int(words[1]) != len(rows):
                    raise ValueError
                finished = True
        except ValueError:
            raise SystemExit(f"lms: garbled line {number}: {line!r}") from None
    if length is None:
        raise SystemExit("lms: the bench printed no calibration length")
    if not finished:
        raise SystemExit("lms: the calibration did not complete")
    if len(rows) != length:
        raise SystemExit(f"lms: {len(rows)} calibration updates for a calibration of {length}")
    return length, rows


def settled_after(errors):
    """Updates until the error last enters and then stays within the band (None if it ends outside)."""
    if abs(errors[-1]) > 1:
        return None
    outside = [number for number, error in enumerate(errors, 1) if abs(error) > 1]
    return outside[-1] + 1 if outside else 0


def judge(efg, em, rows, length):
    """Final errors in 2^-12 and settling counts of one case.

    A coefficient's samples are the calibration conversions that update it (x2 mode at +-Vref/4
    for Wb, normal mode at Vref/2 for Wf), counted up to the one after which it stays within
    2^-12. A coefficient that ends outside counts as the whole calibration plus one.
    """
    truth = dict(zip(("wb", "wf"), true_coefficients(efg, em)))
    result = {"efg": efg, "em": em}
    everyone = []
    for name, kinds in UPDATES.items():
        own = [(row[name] - truth[name]) / BAND for row in rows if row["kind"] in kinds]
        every = [(row[name] - truth[name]) / BAND for row in rows]
        if not own:
            raise SystemExit(f"lms: no update of {name} in case efg={efg} em={em}")
        result[f"{name}_error"] = own[-1]
        count = settled_after(own)
        result[f"{name}_samples"] = length + 1 if count is None else count
        count = settled_after(every)
        everyone.append(length + 1 if count is None else count)
    result["conversions"] = max(everyone)
    return result


def worst(results):
    """Figures of the bench: the worst case of each."""
    if not results:
        raise SystemExit("lms: no case ran")
    return {
        "wb_error_lsb": max(abs(result["wb_error"]) for result in results),
        "wf_error_lsb": max(abs(result["wf_error"]) for result in results),
        "samples": max(max(result["wb_samples"], result["wf_samples"]) for result in results),
        "conversions": max(result["conversions"] for result in results),
    }


def run_case(work, number, efg, em, noise):
    name = f"case{number:02d}"
    parameters = {"EFG": efg, "EM": em, "NOISE_RMS": noise, "SEED": number + 1}
    image = work / f"{name}.vvp"
    icarus.compile_bench(icarus.LOGIC + icarus.MODEL + [BENCH], "lms_tb", image, parameters=parameters,
                         log=work / f"{name}.build.log")
    length, rows = parse(icarus.run(image, log=work / f"{name}.log"))
    result = judge(efg, em, rows, length)
    print(f"lms: efg {efg:.3f} em {em:+.3f}: Wb error {result['wb_error']:+.3f}, Wf error {result['wf_error']:+.3f}"
          f" (2^-12), samples Wb {result['wb_samples']} Wf {result['wf_samples']},"
          f" calibration conversions {result['conversions']} of {length}", file=sys.stderr, flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", type=float, default=NOISE_RMS, help="stage noise a cycle, Vref units")
    options = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lms")
    work.mkdir(parents=True, exist_ok=True)
    cases = [(efg, em) for efg in EFG for em in EM]
    print(f"lms: {len(cases)} cases, noise {options.noise:.3g} Vref a cycle, working in {work}", file=sys.stderr)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_case, work, number, efg, em, options.noise)
                   for number, (efg, em) in enumerate(cases)]
        results = [future.result() for future in futures]

    for name, value in worst(results).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"noise_rms = {options.noise:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
