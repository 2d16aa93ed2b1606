# ==============================================================================
# timing.py                  Timing diagrams drawn from ngspice waveforms
# ==============================================================================

import argparse
import bisect
import math
import sys
from array import array
from pathlib import Path
from xml.sax.saxutils import escape, quoteattr


class TimingError(Exception):
    """A waves file that cannot be read or timed, or a diagram that cannot be written."""


# ------------------------------------------------------------------------------
# Traces and drawing sizes
# ------------------------------------------------------------------------------

# The first name is the clock whose edges the two panels are drawn around.
NAMES        = ["CLK", "PHI_A", "PHIB_A", "PHI_A_E", "PHI_B", "PHIB_B", "PHI_B_E"]
WINDOW       = 200.0
LEAD         = 0.1

# A trace whose swing is under this share of the clock's does not switch, and
# its half-swing crossings would be ripple, not edges.
FLAT         = 0.1

MARGIN       = 12
NAME_WIDTH   = 70
PANEL_WIDTH  = 460
GAP          = 30
TITLE        = 28
ROW          = 44
HIGH         = 12
LOW          = 34
AXIS         = 40

INK          = "#202020"
WAVE         = "#1f4e9c"
MARK         = "#c0392b"
RULE         = "#b0b0b0"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_row(path, number, words, width):
    """One line's numbers, all at one time, or a TimingError that names the line."""
    if len(words) != width:
        raise TimingError(f"{path}: line {number} has {len(words)} columns, not {width}")
    try:
        row = [float(word) for word in words]
        if not all(math.isfinite(value) for value in row):
            raise ValueError
    except ValueError:
        raise TimingError(f"{path}: line {number} holds a word that is not a finite number") from None
    if any(time != row[0] for time in row[2::2]):
        raise TimingError(f"{path}: line {number} has columns at different times, not one run's vectors")
    return row


def read_waves(path, names):
    """Times and each trace's values, from wrdata's pairs of columns under its vector names."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such waves file")
    expected = [word for name in names for word in ("time", f"v({name.lower()})")]
    header, times, values = None, array("d"), [array("d") for _ in names]

    # The file is read a line at a time, since a long run at fine steps writes
    # hundreds of megabytes.
    try:
        with path.open() as lines:
            for number, line in enumerate(lines, 1):
                words = line.split()
                if words and header is None:
                    header = words
                    if header[0].lower() != "time":
                        raise TimingError(f"{path}: line {number} names no vectors, so wrdata ran without wr_vecnames")
                    if [word.lower() for word in header] != expected:
                        raise TimingError(f"{path}: line {number} names {' '.join(header)}, not {' '.join(expected)}")
                elif words:
                    row = read_row(path, number, words, len(expected))
                    if times and row[0] < times[-1]:
                        raise TimingError(f"{path}: line {number} goes back in time, "
                                          f"from {times[-1]:g} s to {row[0]:g} s")
                    times.append(row[0])
                    for trace, value in zip(values, row[1::2]):
                        trace.append(value)
    except (OSError, UnicodeDecodeError) as error:
        raise TimingError(f"{path}: not a readable text file ({error})") from None
    if header is None:
        raise TimingError(f"{path}: is empty")
    if len(times) < 2:
        raise TimingError(f"{path}: holds {len(times)} time points, too few to draw")
    return times, values


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(times, values, level, start, end):
    """Time and direction (True rising) of each crossing of the level from start to end."""
    found = []
    first, last = max(1, bisect.bisect_left(times, start)), min(len(times), bisect.bisect_right(times, end) + 1)
    for index in range(first, last):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            time = times[index - 1] + (times[index] - times[index - 1]) * (level - before) / (after - before)
            if start <= time <= end:
                found.append((time, after > before))
    return found


def clock_edges(times, clock, name, after=0.0):
    """The clock's first rising and first falling crossing of half its swing after the start and after after."""
    found = crossings(times, clock, (min(clock) + max(clock)) / 2, times[0], times[-1])
    edges = [(sense, next((time for time, up in found if up == rising and time > max(times[0], after)), None))
             for rising, sense in ((True, "rising"), (False, "falling"))]
    for sense, edge in edges:
        if edge is None:
            raise TimingError(f"{name} has no {sense} edge")
    return edges


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def wave_points(samples):
    """SVG polyline points, with repeats and the middles of flat runs left out."""
    kept = []
    for point in ((round(x, 1), round(y, 1)) for x, y in samples):
        if len(kept) >= 2 and point[1] == kept[-1][1] == kept[-2][1]:
            kept[-1] = point
        elif not kept or point != kept[-1]:
            kept.append(point)
    return " ".join(f"{x:g},{y:g}" for x, y in kept)


def panel(times, values, names, sense, edge, window, left):
    """SVG of one panel, each trace in its own row, with its crossings from the clock edge."""
    lead = LEAD * window
    start, end = edge - lead * 1e-9, edge + window * 1e-9
    bottom = TITLE + len(names) * ROW

    def x_of(time):
        return left + ((time - edge) * 1e9 + lead) / (lead + window) * PANEL_WIDTH

    # The waves run to the points just outside the window, and the panel's clip cuts them at its edges.
    svg = [f'<g class="panel" data-edge="{sense}">',
           f'<clipPath id="{sense}"><rect x="{left}" y="0" width="{PANEL_WIDTH}" height="{bottom}"/></clipPath>',
           f'<text x="{left}" y="{TITLE - 10}" font-weight="bold">'
           f'{escape(names[0])} {sense} at {edge * 1e6:.4f} us</text>',
           f'<line x1="{x_of(edge):.1f}" y1="{TITLE}" x2="{x_of(edge):.1f}" y2="{bottom}" stroke="{RULE}"/>']

    # Traces and their crossings
    for row, (name, trace) in enumerate(zip(names, values)):
        top = TITLE + row * ROW
        low, high = min(trace), max(trace)
        first, last = max(0, bisect.bisect_left(times, start) - 1), bisect.bisect_right(times, end) + 1
        points = wave_points((x_of(time), top + LOW - (value - low) / (high - low) * (LOW - HIGH))
                             for time, value in zip(times[first:last], trace[first:last]))
        svg += [f'<g class="trace" data-name={quoteattr(name)}>',
                f'<text x="{left - 8}" y="{top + (HIGH + LOW) / 2 + 4}" text-anchor="end">{escape(name)}</text>',
                f'<polyline points="{points}" fill="none" stroke="{WAVE}" stroke-width="1.5" '
                f'clip-path="url(#{sense})"/>']
        found = crossings(times, trace, (low + high) / 2, start, end)
        if not found:
            raise TimingError(f"{name} never crosses half its swing, {(low + high) / 2:.3f} V, from {-lead:g} "
                              f"to {window:g} ns around the {names[0]} {sense} edge")

        # Rounding before the format keeps a crossing a hair before the edge from reading -0.0.
        for time, _ in found:
            x = x_of(time)
            svg += [f'<line x1="{x:.1f}" y1="{top + HIGH - 6}" x2="{x:.1f}" y2="{top + LOW + 6}" stroke="{MARK}" '
                    f'stroke-dasharray="3 3"/>',
                    f'<text class="delay" x="{x + 3:.1f}" y="{top + HIGH - 2}" fill="{MARK}" font-size="10">'
                    f'{round((time - edge) * 1e9, 1) + 0.0:.1f}</text>']
        svg.append("</g>")

    # Time axis in ns from the edge, in steps of 1, 2 or 5 giving about six ticks
    power = 10 ** math.floor(math.log10((lead + window) / 6))
    step = next(factor * power for factor in (1, 2, 5, 10) if factor * power >= (lead + window) / 6)
    svg += [f'<line x1="{left}" y1="{bottom}" x2="{left + PANEL_WIDTH}" y2="{bottom}" stroke="{INK}"/>']
    for tick in range(math.ceil(-lead / step), math.floor(window / step) + 1):
        x = x_of(edge + tick * step * 1e-9)
        svg += [f'<line x1="{x:.1f}" y1="{bottom}" x2="{x:.1f}" y2="{bottom + 4}" stroke="{INK}"/>',
                f'<text x="{x:.1f}" y="{bottom + 16}" text-anchor="middle">{tick * step:g}</text>']
    return svg + [f'<text x="{left + PANEL_WIDTH / 2}" y="{bottom + 32}" text-anchor="middle">'
                  f'ns from the {escape(names[0])} {sense} edge</text>', "</g>"]


def draw(waves, svg, names=NAMES, window=WINDOW, after=0.0):
    """Draw the traces around the clock's first rising and falling edges to an SVG file."""
    # A failed run leaves no diagram behind, so make can't take an old one as made.
    svg = Path(svg)
    try:
        svg.unlink(missing_ok=True)
    except OSError as error:
        raise TimingError(f"{svg}: cannot write the diagram ({error})") from None

    # Waves, edges, swings and windows
    if not 0 < window < math.inf:
        raise TimingError(f"window {window} is not a length in ns")
    times, values = read_waves(waves, names)
    edges = clock_edges(times, values[0], names[0], after * 1e-9)
    clock_swing = max(values[0]) - min(values[0])
    for name, trace in zip(names[1:], values[1:]):
        if max(trace) - min(trace) < FLAT * clock_swing:
            raise TimingError(f"{name} swings {max(trace) - min(trace):.3g} V, under {FLAT:g} of "
                              f"{names[0]}'s {clock_swing:.3g} V, so it does not switch")
    for sense, edge in edges:
        if edge - LEAD * window * 1e-9 < times[0] or edge + window * 1e-9 > times[-1]:
            raise TimingError(f"the window around the {names[0]} {sense} edge at {edge * 1e9:.1f} ns runs past "
                              f"the waves, from {times[0] * 1e9:.1f} to {times[-1] * 1e9:.1f} ns")

    # Panels side by side
    width, height = 2 * (MARGIN + NAME_WIDTH + PANEL_WIDTH) + GAP, TITLE + len(names) * ROW + AXIS
    body = []
    for index, (sense, edge) in enumerate(edges):
        body += panel(times, values, names, sense, edge, window,
                      MARGIN + NAME_WIDTH + index * (NAME_WIDTH + PANEL_WIDTH + GAP))
    text = "\n".join([f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
                      f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11" fill="{INK}">',
                      f'<rect width="{width}" height="{height}" fill="#ffffff"/>', *body, "</svg>", ""])
    try:
        svg.parent.mkdir(parents=True, exist_ok=True)
        svg.write_text(text)
    except OSError as error:
        raise TimingError(f"{svg}: cannot write the diagram ({error})") from None
    return edges


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bluprim.timing", description="draw a clock's timing diagram")
    parser.add_argument("waves", help="ngspice wrdata file, with wr_vecnames set and wr_singlescale not")
    parser.add_argument("svg", help="the diagram to write")
    parser.add_argument("--names", default=",".join(NAMES), help="the traces in the file's order, the clock first")
    parser.add_argument("--window", type=float, default=WINDOW, help=f"ns drawn after each edge (default: {WINDOW:g})")
    parser.add_argument("--after", type=float, default=0.0, help="ns before which clock edges are passed over")
    args = parser.parse_args(argv)
    try:
        draw(args.waves, args.svg, [name.strip() for name in args.names.split(",")], args.window, args.after)
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
