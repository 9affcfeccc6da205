import bisect
import os
import pathlib
import sys

from measure import reader

PATTERNS = ["forward", "reversed"]
PIXELS = 8
SCAN_COLUMNS = ["pattern", "waveform", "begin", "end", "vdd"]
CHARGE_COLUMNS = ["pattern", "edge", "line", "charge"]
SAMPLE_COLUMNS = ["pattern", "pixel", "iph", "vo", "select_time", "sample_time", "sample"]
TRANSFER_COLUMNS = ["vo", "col"]
WAVEFORM_COLUMNS = ["time", "v(col)"] + [f"v(vo{pixel})" for pixel in range(PIXELS)]

# scanner output lines
LINES = [f"vload{pixel}" for pixel in range(PIXELS)] + ["vload_park", "vload_clock"]

# the clock edges of a scan, one at its start and one after each dwell but the last
EDGES = 9

# settling band
BAND = 1e-3

# a column still outside the band this late in its dwell has no known final value
SETTLED_BY = 0.9


def read_scans(folder):
    scans = {}
    for fields in reader.read_table(folder / "scans.txt", SCAN_COLUMNS):
        name = fields[0]
        if name not in PATTERNS or name in scans:
            raise ValueError(f"scans.txt lists the pattern {name} twice or by an unknown name")
        scan = {"waveform": fields[1]}
        for key, text in zip(SCAN_COLUMNS[2:], fields[2:]):
            scan[key] = reader.number(text, f"{key} of the {name} scan")
        if scan["end"] <= scan["begin"]:
            raise ValueError(f"the {name} scan ends at {scan['end']} s, not after it begins")
        if scan["vdd"] <= 0:
            raise ValueError(f"the scanner supply of the {name} scan is {scan['vdd']} V")
        scans[name] = scan
    if sorted(scans) != sorted(PATTERNS):
        raise ValueError(f"scans.txt lists {' '.join(scans)}, not {' '.join(PATTERNS)}")
    return scans


def read_charges(folder):
    """Charge of each line over each clock edge, in coulombs."""
    charges = {name: {} for name in PATTERNS}
    for fields in reader.read_table(folder / "charges.txt", CHARGE_COLUMNS):
        name, edge, line = fields[:3]
        if name not in charges:
            raise ValueError(f"charges.txt holds the unknown pattern {name}")
        if edge not in [str(index) for index in range(EDGES)]:
            raise ValueError(f"charges.txt holds the edge {edge} in the {name} scan")
        if line not in LINES:
            raise ValueError(f"charges.txt holds the unknown line {line}")
        key = (int(edge), line)
        if key in charges[name]:
            raise ValueError(f"charges.txt holds {line} at edge {edge} of the {name} scan twice")
        charges[name][key] = reader.number(fields[3], f"the charge of {line} at edge {edge} of the {name} scan")
    for name in PATTERNS:
        missing = [f"{line} at edge {edge}" for edge in range(EDGES) for line in LINES
                   if (edge, line) not in charges[name]]
        if missing:
            raise ValueError(f"charges.txt lacks {', '.join(missing[:3])} of the {name} scan")
    return charges


def supply_power(charges, vdd, begin, end):
    """Supply power from the charge of every line that rises over an edge.

    A line that falls returns its charge to ground, so its negative charge is left out.
    """
    drawn = sum(max(charge, 0.0) for charge in charges.values())
    return drawn * vdd / (end - begin)


def read_samples(folder):
    samples = {name: {} for name in PATTERNS}
    for fields in reader.read_table(folder / "samples.txt", SAMPLE_COLUMNS):
        name = fields[0]
        if name not in samples:
            raise ValueError(f"samples.txt holds the unknown pattern {name}")
        if fields[1] not in [str(pixel) for pixel in range(PIXELS)]:
            raise ValueError(f"samples.txt holds the pixel {fields[1]} in the {name} scan")
        pixel = int(fields[1])
        if pixel in samples[name]:
            raise ValueError(f"samples.txt holds pixel {pixel} of the {name} scan twice")
        record = {}
        for key, text in zip(SAMPLE_COLUMNS[2:], fields[2:]):
            record[key] = reader.number(text, f"{key} of pixel {pixel} in the {name} scan")
        if record["sample_time"] <= record["select_time"]:
            raise ValueError(f"pixel {pixel} of the {name} scan is sampled before it is selected")
        samples[name][pixel] = record
    for name in PATTERNS:
        missing = [str(pixel) for pixel in range(PIXELS) if pixel not in samples[name]]
        if missing:
            raise ValueError(f"the {name} scan has no sample of pixel {' '.join(missing)}")
    return samples


def read_transfer(folder):
    points = [(reader.number(vo, "vo of the transfer"), reader.number(col, "col of the transfer"))
              for vo, col in reader.read_table(folder / "transfer.txt", TRANSFER_COLUMNS)]
    if len(points) < 2:
        raise ValueError("the transfer holds fewer than 2 points")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("the vo of the transfer does not rise from point to point")
    return points


def through(points, vo):
    """col of the transfer at vo, linear between its points; vo outside them is refused."""
    levels = [point[0] for point in points]
    if not levels[0] <= vo <= levels[-1]:
        raise ValueError(f"vo of {vo} V lies outside the transfer, {levels[0]} to {levels[-1]} V")
    index = min(max(bisect.bisect_right(levels, vo), 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (vo - x0) / (x1 - x0)


def ranks(values):
    order = sorted(range(len(values)), key=lambda index: values[index])
    result = [0] * len(values)
    for rank, index in enumerate(order):
        result[index] = rank
    return result


def order_errors(levels, samples, transfer):
    """Positions whose sample ranks otherwise than the pixel's own vo taken through the transfer."""
    expected = ranks([through(transfer, level) for level in levels])
    found = ranks(samples)
    return sum(1 for want, got in zip(expected, found) if want != got)


def settling(time, col, start, stop, final):
    """Time from start until col stays within BAND of final, up to stop."""
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, stop)
    if last - first < 2:
        raise ValueError(f"the waveform holds fewer than 2 points from {start} to {stop} s")
    outside = None
    for index in range(first, last):
        if abs(col[index] - final) >= BAND:
            outside = index
    if outside is None:
        return 0.0
    if outside == last - 1 or time[outside] > start + SETTLED_BY * (stop - start):
        raise ValueError(f"col is not within {BAND * 1e3:g} mV of its sample by "
                         f"{SETTLED_BY:g} of the dwell that starts at {start} s")

    # band crossing
    inner = outside + 1
    before = abs(col[outside] - final) - BAND
    after = abs(col[inner] - final) - BAND
    crossing = time[outside] + (time[inner] - time[outside]) * before / (before - after)
    return crossing - start


def disturbance(waveform, begin, end, levels):
    """Largest change of any vo between begin and end from its level before the scan."""
    time = waveform["time"]
    first = bisect.bisect_left(time, begin)
    last = bisect.bisect_right(time, end)
    if last - first < 2:
        raise ValueError(f"the waveform holds fewer than 2 points from {begin} to {end} s")
    largest = 0.0
    for pixel, level in enumerate(levels):
        trace = waveform[f"v(vo{pixel})"][first:last]
        largest = max(largest, max(abs(value - level) for value in trace))
    return largest


def scan_figures(folder):
    scans = read_scans(folder)
    charges = read_charges(folder)
    samples = read_samples(folder)
    transfer = read_transfer(folder)

    figures = {}
    worst_settling = 0.0
    worst_disturbance = 0.0
    for name in PATTERNS:
        # sample order
        records = [samples[name][pixel] for pixel in range(PIXELS)]
        levels = [record["vo"] for record in records]
        errors = order_errors(levels, [record["sample"] for record in records], transfer)
        figures["order_errors" if name == "forward" else "reversed_errors"] = errors

        # settling and disturbance
        scan = scans[name]
        waveform = reader.read_waveform(folder / scan["waveform"], WAVEFORM_COLUMNS)
        for pixel, record in enumerate(records):
            if not scan["begin"] <= record["select_time"] < record["sample_time"] <= scan["end"]:
                raise ValueError(f"pixel {pixel} of the {name} scan is selected or sampled outside the scan")
            time = settling(waveform["time"], waveform["v(col)"], record["select_time"],
                            record["sample_time"], record["sample"])
            worst_settling = max(worst_settling, time)
        worst_disturbance = max(worst_disturbance, disturbance(waveform, scan["begin"], scan["end"], levels))

    # worst over both scans
    figures["settling_ns"] = worst_settling * 1e9
    figures["power_uw"] = max(supply_power(charges[name], scan["vdd"], scan["begin"], scan["end"])
                              for name, scan in scans.items()) * 1e6
    figures["vo_disturbance_mv"] = worst_disturbance * 1e3
    return figures


def main(arguments):
    if arguments:
        print("usage: python3 -m measure.scan_figures, in a run folder named by SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("scan_figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = scan_figures(pathlib.Path(folder))
    except (OSError, ValueError) as error:
        print(f"scan_figures: no figures, {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
