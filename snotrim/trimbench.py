"""Trim bench: charge transfers at every code and the second integrator's gain, at signoff's corner and seed."""

import os
from pathlib import Path
import re
import resource
import subprocess
import sys

from .transfer import charge_figures, read_charge, read_int2

ROOT = Path(__file__).resolve().parent.parent
DESIGN_G1 = 0.01296
DESIGN_A1A2 = 0.5

# An untrimmed part is judged at mid-scale, the MSB alone (binary 100)
UNTRIMMED_CODE = 4

DECKS = (("charge", "benches/charge.sp", "charge.dat"),
         ("int2_transfer", "benches/int2_transfer.sp", "int2_transfer.dat"))

LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|is not a valid .* line|undefined parameter|"
                        r"unable to open|too (few|many) parameters for subcircuit|warning from checkvalid|"
                        r"warning: (upper|lower) limit", re.I | re.M)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def deck_text(source, header, netlist):
    """The bench deck with signoff's header and netlist in place of its own title, and whole include paths."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{source} does not begin with a title line")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"""(\.include\s+)["']?([^"'\s]+)["']?\s*$""", line, re.I)
        if include and not Path(include[2]).is_absolute():
            line = f'{include[1]}"{ROOT / include[2]}"'
        body.append(line)
    return "\n".join([f"{lines[0]}, trim bench", f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def simulate(name, source, record, folder, header, netlist):
    """Run one deck in folder and return the path of its record. Any error in the log fails the bench."""
    deck, log, output = folder / f"{name}.sp", folder / f"{name}.log", folder / record
    deck.write_text(deck_text(ROOT / source, header, netlist))
    output.unlink(missing_ok=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if match := LOG_ERRORS.search(text):
        raise BenchError(f"ngspice reported '{match[0].strip()}' on {deck}; see {log}")
    if not output.is_file():
        raise BenchError(f"{deck} wrote no {record}; see {log}")
    return output


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trim_figures(charge, a2):
    """Figures of the trim bench from a ChargeResult and the second integrator's gain."""
    figures = charge_figures(charge)
    a1a2 = charge.a1 * a2
    figures |= {"a2": a2, "a1a2_eff": a1a2, "a1a2_error_pct": 100 * (a1a2 / DESIGN_A1A2 - 1)}
    for code, rho in enumerate(charge.rho):
        figures[f"g1_code{code}"] = rho * DESIGN_A1A2
        figures[f"g1_effective_code{code}"] = rho * a1a2
    figures["g1_untrimmed_pct"] = 100 * (charge.rho[UNTRIMMED_CODE] * DESIGN_A1A2 / DESIGN_G1 - 1)
    return figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    records, seconds = {}, {}
    for name, source, record in DECKS:
        start = children_cpu_seconds()
        records[name] = simulate(name, source, record, folder, header, netlist)
        seconds[name] = children_cpu_seconds() - start

    a2, int2_spread = read_int2(records["int2_transfer"])
    figures = trim_figures(read_charge(records["charge"]), a2)
    figures["int2_spread_pct"] = int2_spread
    figures |= {f"{name}_cpu_s": value for name, value in seconds.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, BenchError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        sys.exit(1)
