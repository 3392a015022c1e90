"""gm/ID tables of the ASAP7 devices"""

import argparse
import csv
import functools
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
TABLES = ROOT / "build" / "tables"
WORK = ROOT / "build" / "work" / "tables"
DOC = ROOT / "doc" / "device_tables.rst"

DEVICES = ("nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt")
LENGTHS = ("21n", "42n")
CORNERS = ("tt", "ss", "ff")
VGS_STEP = 0.005

# Points swept beyond vdd so that gm at vdd is a central difference
EXTRA = 2
FIELDS = ("device", "l", "vds", "vgs", "id", "gm", "gds", "gm_id", "gain", "cgg", "ft", "gm_model")
SHOW_GM_ID = (5, 7.5, 10, 12.5, 15, 17.5, 20, 22.5, 25)
RST_GM_ID = (5, 10, 15, 20)

# Largest disagreement allowed between the cross-checked figures
AGREEMENT = {"drain current": 0.01, "gm": 0.03}
CGG_AGREEMENT = 0.02
TIMEOUT = 300


class OutputError(spice.SpiceError):
    """An ngspice output file that is missing, truncated or unreadable."""


def read_wrdata(path, names, rows=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the vector names in the header.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such output file")
    lines = path.read_text().splitlines()
    if not lines:
        raise OutputError(f"{path}: output file is empty")
    header = lines[0].split()
    if len(header) != len(names) + 1 or [name.lower() for name in header[1:]] != [
            name.lower() for name in names]:
        raise OutputError(f"{path}: header {header} does not name the vectors {list(names)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise OutputError(f"{path}, line {number}: {len(fields)} fields where "
                              f"{len(header)} were expected (truncated or garbled)")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise OutputError(f"{path}, line {number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in row):
            raise OutputError(f"{path}, line {number}: value is not finite")
        values.append(row)
    if not values:
        raise OutputError(f"{path}: header but no data")
    if rows is not None and len(values) != rows:
        raise OutputError(f"{path}: {len(values)} rows where {rows} were expected (truncated)")
    data = np.array(values)
    return {name: data[:, k] for k, name in enumerate(header)}


def transconductance(vgs, current):
    """gm from a swept Id(Vgs), by second-order central differences."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise ValueError("gm needs at least three points of Vgs and Id of equal length")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("Vgs must rise monotonically")
    return np.gradient(current, vgs, edge_order=2)


def gm_over_id(vgs, current):
    """gm/ID in 1/V from a swept Id(Vgs)."""
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0):
        raise ValueError("gm/ID needs a positive drain current at every point")
    return transconductance(vgs, current) / current


def vds_points(vdd):
    return (round(vdd / 2, 4), vdd)


def instance(device, length, vds_index):
    return f"{device.replace('_', '')}{length.rstrip('n')}v{vds_index}"


def device_lines(device, length, vds_index, vds, gate="vg"):
    """One device of nfin=1 with its own drain source.

    The PMOS is mirrored: its source and bulk follow the swept node, its gate
    is grounded, and its drain sits vds below the source.
    """
    name = instance(device, length, vds_index)
    if device.startswith("nmos"):
        return [f"V{name} d{name} 0 {vds}",
                f"N{name} d{name} {gate} 0 0 {device} nfin=1 l={length}"]
    return [f"V{name} {gate} d{name} {vds}",
            f"N{name} d{name} 0 {gate} {gate} {device} nfin=1 l={length}"]


def sweep_vectors(name):
    return [f"i(v{name})", f"@n{name}[ids]", f"@n{name}[gm]", f"@n{name}[gds]", f"@n{name}[cgg]"]


def sweep_deck(corner):
    vdd = spice.corners()[corner]["vdd"]
    lines = [f"* gm/ID sweep, {corner}", spice.header(corner), "Vg vg 0 0"]
    saves, writes = [], []
    for k, vds in enumerate(vds_points(vdd)):
        for device in DEVICES:
            for length in LENGTHS:
                name = instance(device, length, k)
                lines += device_lines(device, length, k, vds)
                vectors = sweep_vectors(name)
                saves += vectors
                writes.append(f"wrdata {name}.dat {' '.join(vectors)}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), f"dc vg 0 {vdd + (EXTRA + 0.5) * VGS_STEP:.4f} {VGS_STEP}"]
    lines += writes
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cgg_check_deck(corner, frequency=1e9):
    """Gate capacitance by a small AC at mid supply, against the op point."""
    vdd = spice.corners()[corner]["vdd"]
    vgs = round(vdd / 2, 4)
    lines = [f"* Cgg check, {corner}", spice.header(corner)]
    prints = []
    for device in DEVICES:
        for length in LENGTHS:
            name = instance(device, length, 0)
            if device.startswith("nmos"):
                lines += [f"Vg{name} g{name} 0 {vgs} ac 1", f"Vd{name} d{name} 0 {vgs}",
                          f"N{name} d{name} g{name} 0 0 {device} nfin=1 l={length}"]
            else:
                lines += [f"Vg{name} g{name} 0 0 ac 1", f"Vs{name} s{name} 0 {vgs}",
                          f"Vd{name} s{name} d{name} {vgs}",
                          f"N{name} d{name} g{name} s{name} s{name} {device} nfin=1 l={length}"]
            prints.append(name)
    lines += [".control", "op"]
    lines += [f"let op_{name} = @n{name}[cgg]" for name in prints]
    lines += [f"print op_{name}" for name in prints]
    lines += [f"ac lin 1 {frequency:g} {frequency:g}"]
    lines += [f"let ac_{name} = -imag(i(vg{name}))/(2*pi*{frequency:g})" for name in prints]
    lines += [f"print ac_{name}" for name in prints]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), prints


def parse_prints(log, names):
    values = {}
    for line in log.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        try:
            values[key.strip().lower()] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise OutputError(f"ngspice printed no value for {missing}")
    return {name: values[name.lower()] for name in names}


def check_cgg(corner):
    folder = WORK / corner
    deck, names = cgg_check_deck(corner)
    log = spice.run(deck, folder, "cgg", timeout=TIMEOUT)
    keys = [f"{kind}_{name}" for kind in ("op", "ac") for name in names]
    values = parse_prints(log, keys)
    worst = 0.0
    for name in names:
        op = values[f"op_{name}"]
        ac = values[f"ac_{name}"]
        error = abs(op - ac) / ac
        worst = max(worst, error)
        if error > CGG_AGREEMENT:
            raise spice.SpiceError(f"{corner} {name}: op-point Cgg {op:.4g} F against AC {ac:.4g} F")
    return worst


# Sweep one corner
def build(corner):
    vdd = spice.corners()[corner]["vdd"]
    folder = WORK / corner
    print(f"{corner}: sweeping {len(DEVICES) * len(LENGTHS)} devices at Vds = "
          f"{', '.join(f'{v:g}' for v in vds_points(vdd))} V", flush=True)
    names = [instance(d, l, k) for k in range(2) for d in DEVICES for l in LENGTHS]
    spice.run(sweep_deck(corner), folder, "sweep", timeout=TIMEOUT,
              expect=[f"{name}.dat" for name in names])
    rows = int(round(vdd / VGS_STEP)) + 1 + EXTRA
    table = []
    worst = {"drain current": 0.0, "gm": 0.0}
    for k, vds in enumerate(vds_points(vdd)):
        for device in DEVICES:
            for length in LENGTHS:
                name = instance(device, length, k)
                vectors = sweep_vectors(name)
                data = read_wrdata(folder / f"{name}.dat", vectors, rows)
                vgs = next(iter(data.values()))
                terminal, current, gm_model, gds, cgg = (np.abs(data[v]) for v in vectors)
                gm = transconductance(vgs, current)
                ratio = gm_over_id(vgs, current)

                # Check the op-point current and gm where leakage is negligible
                live = current > 1e-8
                live[-EXTRA:] = False
                if not live.any():
                    raise spice.SpiceError(f"{corner} {device} {length}: no point above 10 nA")
                errors = {"drain current": np.abs(terminal - current) / current,
                          "gm": np.abs(gm - gm_model) / gm_model}
                for label, error in errors.items():
                    error = float(np.max(error[live]))
                    worst[label] = max(worst[label], error)
                    if error > AGREEMENT[label]:
                        raise spice.SpiceError(f"{corner} {device} {length} Vds={vds}: {label} "
                                               f"off by {100 * error:.1f} %")
                for j in range(len(vgs) - EXTRA):
                    table.append({
                        "device": device, "l": length, "vds": vds, "vgs": round(float(vgs[j]), 4),
                        "id": current[j], "gm": gm[j], "gds": gds[j], "gm_id": ratio[j],
                        "gain": gm[j] / gds[j], "cgg": cgg[j], "ft": gm[j] / (2 * math.pi * cgg[j]),
                        "gm_model": gm_model[j]})
    worst_cgg = check_cgg(corner)
    print(f"{corner}: op-point Id within {100 * worst['drain current']:.2f} % of the terminal "
          f"current, swept gm within {100 * worst['gm']:.2f} % of the model's, "
          f"op-point Cgg within {100 * worst_cgg:.2f} % of AC", flush=True)
    path = write_csv(TABLES / f"gmid_{corner}.csv", FIELDS, table, 6)
    print(f"{corner}: wrote {path} ({len(table)} points)", flush=True)
    return path


def write_csv(path, fields, rows, digits):
    """Write rows of a table, floats to the given significant digits."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.{digits}g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return path


class Point(dict):
    """One interpolated design point, read as point["id"] or point.id."""

    def __getattr__(self, key):
        try:
            return self[key]
        except KeyError as error:
            raise AttributeError(key) from error


class Table:
    """gm/ID curves of one corner, keyed by device, length and Vds."""

    def __init__(self, rows, corner=""):
        self.corner = corner
        self.curves = {}
        for row in rows:
            key = (row["device"], row["l"], float(row["vds"]))
            self.curves.setdefault(key, []).append(row)
        for key, curve in self.curves.items():
            curve.sort(key=lambda row: float(row["vgs"]))

    @classmethod
    def load(cls, path, corner=""):
        path = pathlib.Path(path)
        if not path.is_file():
            raise OutputError(f"{path}: no table; run scripts/device_tables.py --corner "
                              f"{corner or 'CORNER'} first")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or set(FIELDS) - set(reader.fieldnames):
                raise OutputError(f"{path}: columns {reader.fieldnames} lack some of {FIELDS}")
            rows = []
            for number, row in enumerate(reader, start=2):
                try:
                    rows.append({key: (row[key] if key in ("device", "l") else float(row[key]))
                                 for key in FIELDS})
                except (TypeError, ValueError) as error:
                    raise OutputError(f"{path}, line {number}: unreadable row ({error})") from error
        if not rows:
            raise OutputError(f"{path}: table has no rows")
        return cls(rows, corner)

    def vds_values(self, device, length):
        values = sorted(vds for (d, l, vds) in self.curves if d == device and l == length)
        if not values:
            raise KeyError(f"no {device} l={length} in the {self.corner or 'given'} table")
        return values

    def nearest_vds(self, device, length, vds):
        return min(self.vds_values(device, length), key=lambda value: (abs(value - vds), value))

    def lookup(self, device, length, gm_id, vds):
        """Interpolate a curve at one gm/ID, on its strong-inversion branch.

        The branch is the top of the Vgs sweep over which gm/ID falls
        strictly, so each gm/ID has one point. Deep in weak inversion gm/ID
        is flat with small ripples, and that part is left out. vds picks the
        nearest swept Vds.
        """
        vds = self.nearest_vds(device, length, vds)
        curve = self.curves[(device, length, vds)]
        ratio = np.array([float(row["gm_id"]) for row in curve])
        start = len(ratio) - 1
        while start > 0 and ratio[start - 1] > ratio[start]:
            start -= 1
        if start == len(ratio) - 1:
            raise ValueError(f"{device} l={length} Vds={vds}: gm/ID does not fall at the top of Vgs")
        branch = curve[start:]
        ratio = ratio[start:]
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise ValueError(f"{device} l={length} Vds={vds}: gm/ID {gm_id} lies outside "
                             f"{ratio[-1]:.2f} to {ratio[0]:.2f}")
        point = Point(device=device, l=length, vds=vds, gm_id=float(gm_id), corner=self.corner)
        order = ratio[::-1]
        for key in FIELDS[3:]:
            if key == "gm_id":
                continue
            values = np.array([float(row[key]) for row in branch])[::-1]
            if key in ("id", "gm", "gds"):
                point[key] = float(np.exp(np.interp(gm_id, order, np.log(values))))
            else:
                point[key] = float(np.interp(gm_id, order, values))
        point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
        point["gain"] = point["gm"] / point["gds"]
        return point


@functools.lru_cache(maxsize=None)
def table(corner):
    return Table.load(TABLES / f"gmid_{corner}.csv", corner)


def lookup(device, l, corner, gm_id, vds):
    """Id per fin, gm, gds, Cgg, ft, gain and Vgs of one device at one gm/ID.

    Example: lookup("nmos_lvt", "42n", "tt", gm_id=12, vds=0.35).id
    """
    return table(corner).lookup(device, l, gm_id, vds)


def worst(device, l, gm_id, vds, key="ft", corners=CORNERS, tables=None):
    """The point with the lowest value of key among the corners."""
    tables = tables or {corner: table(corner) for corner in corners}
    points = [tables[corner].lookup(device, l, gm_id, vds) for corner in corners]
    return min(points, key=lambda point: point[key])


def show(corner, device, length, vds=None):
    current = table(corner)
    values = current.vds_values(device, length)
    for value in ([current.nearest_vds(device, length, vds)] if vds is not None else values):
        print(f"{device} l={length} {corner}, Vds = {value:g} V")
        print(f"{'gm/ID':>7} {'Vgs V':>7} {'Id/fin uA':>10} {'ft GHz':>8} {'gm/gds':>7} {'Cgg aF':>7}")
        for gm_id in SHOW_GM_ID:
            try:
                point = current.lookup(device, length, gm_id, value)
            except ValueError:
                print(f"{gm_id:7.1f}  out of range")
                continue
            print(f"{gm_id:7.1f} {point.vgs:7.3f} {point.id * 1e6:10.3f} {point.ft / 1e9:8.1f} "
                  f"{point.gain:7.2f} {point.cgg * 1e18:7.1f}")
        print()


# Generated summary
def write_rst(path=DOC):
    import inverter_delay

    corners = spice.corners()
    lines = [".. Generated by python scripts/device_tables.py --rst from build/tables, so do not edit it.",
             "",
             "Device tables", "=============", "",
             "These tables give the DC figures of single-fin ASAP7 devices and the delay of",
             "small inverters, so that you can choose a device's flavour, length and fin",
             "count before you simulate a cell. Every figure comes from a transistor-level",
             "ngspice run of the BSIM-CMG models (through OSDI) at one of the project's",
             "three corners, made by scripts/device_tables.py for the devices and by",
             "scripts/inverter_delay.py for the inverters. The --rst option of either",
             "script only formats the tables that those runs wrote.",
             ""]
    lines += rst_table(["Corner", "Models", "Supply", "Temperature"],
                       [[name, corners[name]["process"], f"{corners[name]['vdd']:g} V",
                         f"{corners[name]['temp']} C"] for name in CORNERS])
    lines += ["gm/ID", "-----", "",
              "Every device is swept in Vgs from 0 to the corner's supply in 5 mV steps, at",
              "Vds equal to half the supply and to the full supply, with nfin=1 and l of",
              "21 nm and 42 nm. PMOS figures are magnitudes (Vsg, Vsd). gm is the derivative",
              "of the swept drain current, while gds and Cgg are the model's operating-point",
              "values. Cgg is the whole gate capacitance, overlap and fringe included, and",
              "ft is gm/(2 pi Cgg). Each corner's run checks that the swept gm",
              "lies within 3 % of the model's own gm above 10 nA, and that the op-point Cgg",
              "lies within 2 % of a 1 GHz AC analysis at mid supply.",
              "",
              "The lookup follows the falling branch of gm/ID against Vgs. The flat and",
              "slightly rippled top of the curve in weak inversion is left out, so the",
              "largest gm/ID you can look up is a little below the device's peak.",
              "",
              "You can print a full column for one device, or import the lookup into a",
              "sizing script:",
              "",
              ".. code-block:: none",
              "",
              "   python scripts/device_tables.py --corner tt --show nmos_lvt 42n",
              "",
              "   from device_tables import lookup, worst",
              "   lookup(\"nmos_lvt\", \"42n\", \"tt\", gm_id=12, vds=0.35).id",
              "   worst(\"nmos_lvt\", \"42n\", gm_id=12, vds=0.35, key=\"ft\").corner",
              "",
              "The tables below are taken at Vds equal to half the supply. Each cell gives",
              "the drain current per fin in uA, ft in GHz and the intrinsic gain gm/gds, and",
              "a dash marks a gm/ID that the device does not reach.",
              ""]
    for corner in CORNERS:
        current = table(corner)
        vds = vds_points(corners[corner]["vdd"])[0]
        lines += [f"Corner {corner}, Vds = {vds:g} V.", ""]
        header = ["Device", "L"] + [f"gm/ID {gm_id}" for gm_id in RST_GM_ID]
        body = []
        for device in DEVICES:
            for length in LENGTHS:
                row = [device, length]
                for gm_id in RST_GM_ID:
                    try:
                        point = current.lookup(device, length, gm_id, vds)
                        row.append(f"{point.id * 1e6:.2f} / {point.ft / 1e9:.0f} / {point.gain:.1f}")
                    except ValueError:
                        row.append("-")
                body.append(row)
        lines += rst_table(header, body)
    lines += inverter_delay.rst_section()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path}", flush=True)


def rst_table(header, body):
    widths = [max(len(str(row[k])) for row in [header] + body) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(row):
        return " ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in body] + [rule, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to sweep or show (repeat it; all three by default)")
    parser.add_argument("--show", nargs=2, metavar=("DEVICE", "L"),
                        help="print gm/ID 5 to 25 against Id per fin from the built table")
    parser.add_argument("--vds", type=float, help="with --show, the Vds to print (nearest swept)")
    parser.add_argument("--rst", action="store_true", help=f"write {DOC.relative_to(ROOT)} from the tables")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    if args.show:
        device, length = args.show
        if device not in DEVICES or length not in LENGTHS:
            parser.error(f"device is one of {DEVICES} and L one of {LENGTHS}")
        for corner in corners:
            show(corner, device, length, args.vds)
        return 0
    if args.rst:
        write_rst()
        return 0
    for corner in corners:
        build(corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
