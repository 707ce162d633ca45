"""The band search of rtl/band_select.sv run in Icarus on the VCO's transistor tuning."""

import os
import re

import spicerun
import vcochar

SOURCES = ("rtl/band_select.sv", "benches/search_tb.sv")
RESULT = re.compile(r"^result (\d+) (\d+) (\d+) (\d+) (\d+)$", re.M)
NEED = re.compile(r"^need (\d+) (\d+)$", re.M)


def write_table(path, table):
    with open(path, "w") as handle:
        for (high, code), hertz in sorted(table.items()):
            handle.write(f"{high} {code} {hertz / 1e6:.4f}\n")


def run(env, table, arguments, name="search"):
    """One Icarus run of the search over a table; returns (results, missing point or None)."""
    work = env["dir"]
    path = os.path.join(work, f"{name}_table.txt")
    write_table(path, table)
    output = spicerun.run_icarus(SOURCES, [f"+table={path}"] + list(arguments), work)
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(output)
    need = NEED.search(output)
    if need:
        return [], (int(need.group(1)), int(need.group(2)))
    results = [tuple(int(field) for field in match) for match in RESULT.findall(output)]
    if not results:
        raise spicerun.SimulationError(f"band search printed no result (see {name}.log)")
    return results, None


def trial_codes_search(env, ratio_n, high, table=None):
    """Search one ratio, simulating only the codes that the search tries, at the hold voltage."""
    table = dict(table or {})
    for attempt in range(12):
        results, need = run(env, table, [f"+range={high}", f"+n={ratio_n}"], name=f"search_{ratio_n}")
        if need is None:
            (_, _, done, error, band), = results
            if not done or error:
                raise spicerun.SimulationError(f"band search for ratio {ratio_n} did not release, error flag {error}")
            return band, table
        (frequency,) = vcochar.frequencies(env, [{"code": need[1], "range": need[0], "vctrl": None}],
                                           f"trial_{need[0]}_{need[1]}", window=vcochar.SWEEP)
        print(f"  trial range {need[0]} code {need[1]}: {frequency / 1e6:.1f} MHz", flush=True)
        table[need] = frequency
    raise spicerun.SimulationError("band search kept asking for codes")
