"""Plots of an hb_nmccb sign-off run: the loop gain and the 10 mV step of the follower.

The loop and step benches write their waveforms as ASCII tables into their own run folders
(spec/loop/CORNER_cload_LOAD/loop_gain.txt and spec/step/CORNER_cload_LOAD/step.txt). This
script reads them for every corner at the heaviest load and for the typical corner at every
load, and draws a Bode plot and a step plot of each set as SVG. Every table is read and checked
before anything is drawn, so a missing or garbled table leaves no SVG behind.

Usage: python3 scripts/plot_nmccb.py --run "COMMAND on commit HASH" [--limits FILE] RUN FOLDER
Exit status: 0 when the four plots are written, 1 when a table cannot be read, 2 on a usage error.
"""

import argparse
import math
import os
import sys
import tempfile
import tomllib
from xml.sax.saxutils import escape

SCRIPT = "scripts/plot_nmccb.py"
TYPICAL = "tt"
LOOP_COLUMNS = ["frequency", "loop_db", "phase"]
STEP_COLUMNS = ["time", "input", "output"]
BODE_HZ = (1e-2, 1e8)
STEP_AT = 1e-6
STEP_SPAN = (-1e-6, 10e-6)
STEP_END = 11e-6
COLOURS = ["#0072b2", "#d55e00", "#009e73", "#cc79a7", "#e69f00", "#56b4e9"]
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

WIDTH = 800
LEFT = 70
PLOT_WIDTH = 480
LEGEND_LEFT = 575
FONT = 'font-family="sans-serif"'


class PlotError(Exception):
    pass


# tables
def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise PlotError("no file %s" % path)
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError("%s cannot be read: %s" % (path, error))
    if not lines or lines[0].split() != columns:
        found = lines[0].strip() if lines else "nothing"
        raise PlotError("%s: the header reads '%s', expected '%s'" % (path, found, " ".join(columns)))

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise PlotError("%s line %d: %d fields, expected %d" % (path, number, len(fields), len(columns)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError("%s line %d: not a number in '%s'" % (path, number, line.strip()))
        if not all(math.isfinite(value) for value in values):
            raise PlotError("%s line %d: not a finite number in '%s'" % (path, number, line.strip()))
        scale = table[columns[0]]
        if scale and values[0] <= scale[-1]:
            raise PlotError("%s line %d: %s %g does not follow %g" % (path, number, columns[0], values[0], scale[-1]))
        for name, value in zip(columns, values):
            table[name].append(value)
    if len(table[columns[0]]) < 2:
        raise PlotError("%s holds fewer than two rows" % path)
    return table


def covers(path, scale, low, high, factor, unit):
    if scale[0] > low or scale[-1] < high:
        raise PlotError("%s runs from %g to %g %s, short of the plotted %g to %g %s"
                        % (path, scale[0] / factor, scale[-1] / factor, unit, low / factor, high / factor, unit))


def farads(load):
    try:
        if load[-1] in PREFIXES:
            return float(load[:-1]) * PREFIXES[load[-1]]
        return float(load)
    except (ValueError, IndexError, TypeError):
        raise PlotError("cload %r is not a capacitance" % (load,))


def corners_and_loads(limits):
    try:
        with open(limits, "rb") as handle:
            specification = tomllib.load(handle)
    except FileNotFoundError:
        raise PlotError("no file %s" % limits)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError("%s cannot be read: %s" % (limits, error))
    try:
        corners = [corner["name"] for corner in specification.get("corner", [])]
        loads = set()
        for row in specification.get("spec", []):
            if row.get("figure", "").split(".")[0] in ("loop", "step"):
                value = row.get("at", {}).get("cload", [])
                loads.update(value if isinstance(value, list) else [value])
    except (KeyError, TypeError, AttributeError) as error:
        raise PlotError("%s: unexpected corner or spec entry (%s)" % (limits, error))
    if TYPICAL not in corners:
        raise PlotError("%s names no corner %s" % (limits, TYPICAL))
    if not loads:
        raise PlotError("%s gives no cload for the loop and step rows" % limits)
    return corners, sorted(loads, key=farads)


# The first crossing and its margin are interpolated as the loop bench does, in dB against log
# frequency between the two points on either side.
def crossing(table):
    hertz, gain, phase = table["frequency"], table["loop_db"], table["phase"]
    if gain[0] <= 0:
        return None
    for index in range(len(gain) - 1):
        if (gain[index] >= 0) != (gain[index + 1] >= 0):
            share = gain[index] / (gain[index] - gain[index + 1])
            hz = hertz[index] * (hertz[index + 1] / hertz[index]) ** share
            return hz, phase[index] + (phase[index + 1] - phase[index]) * share
    return None


def step_traces(table):
    time = table["time"]
    before = max(index for index, value in enumerate(time) if value <= STEP_AT)
    shift = [value - STEP_AT for value in time]
    return (shift, [(value - table["input"][before]) * 1e3 for value in table["input"]],
            [(value - table["output"][before]) * 1e3 for value in table["output"]])


# drawing
def nice_step(span, count):
    raw = (span or 1) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if factor * magnitude >= raw:
            return factor * magnitude
    return 10 * magnitude


def outward(low, high, step):
    return math.floor(low / step) * step, math.ceil(high / step) * step


def engineering(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m")):
        if abs(value) >= scale * 0.999:
            return "%g%s" % (round(value / scale, 3), prefix)
    return "%g" % value


class Frame:
    def __init__(self, name, top, height, x_range, y_range, x_log):
        self.name, self.top, self.height = name, top, height
        self.x_range, self.y_range, self.x_log = x_range, y_range, x_log

    def x(self, value):
        low, high = self.x_range
        if self.x_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return LEFT + (value - low) / (high - low) * PLOT_WIDTH

    def y(self, value):
        low, high = self.y_range
        return self.top + self.height - (value - low) / (high - low) * self.height


class Drawing:
    def __init__(self, title, height):
        self.height = height
        self.parts = ['<rect width="%d" height="%d" fill="white"/>' % (WIDTH, height),
                      text(WIDTH / 2, 24, title, 15, "middle", weight="bold")]

    def axes(self, frame, x_label, y_label, x_ticks, y_ticks, x_format):
        left, right = LEFT, LEFT + PLOT_WIDTH
        top, bottom = frame.top, frame.top + frame.height
        self.parts.append('<clipPath id="%s"><rect x="%d" y="%d" width="%d" height="%d"/></clipPath>'
                          % (frame.name, left, top, PLOT_WIDTH, frame.height))
        for tick in x_ticks:
            position = frame.x(tick)
            self.parts.append(line(position, top, position, bottom, "#e0e0e0"))
            if x_format is not None:
                self.parts.append(text(position, bottom + 16, x_format(tick), 11, "middle"))
        for tick in y_ticks:
            position = frame.y(tick)
            self.parts.append(line(left, position, right, position, "#e0e0e0"))
            self.parts.append(text(left - 6, position + 4, "%g" % round(tick, 6), 11, "end"))
        self.parts.append('<rect x="%d" y="%d" width="%d" height="%d" fill="none" stroke="black"/>'
                          % (left, top, PLOT_WIDTH, frame.height))
        if x_label:
            self.parts.append(text(left + PLOT_WIDTH / 2, bottom + 34, x_label, 12, "middle"))
        middle = top + frame.height / 2
        self.parts.append(text(18, middle, y_label, 12, "middle", rotate=(18, middle)))

    def reference(self, frame, value):
        position = frame.y(value)
        self.parts.append(line(LEFT, position, LEFT + PLOT_WIDTH, position, "#606060", dash="6 4"))

    # Points closer than 1 px to the last one drawn are left out, and so is everything beyond
    # the first point on either side of the frame.
    def curve(self, frame, xs, ys, colour, dash=None):
        low, high = frame.x_range
        inside = [index for index, value in enumerate(xs) if low <= value <= high]
        first, final = max(inside[0] - 1, 0), min(inside[-1] + 1, len(xs) - 1)
        points = []
        last = None
        for index in range(first, final + 1):
            point = (frame.x(xs[index]), frame.y(ys[index]))
            if last is None or index == final or math.hypot(point[0] - last[0], point[1] - last[1]) >= 1.0:
                points.append("%.1f,%.1f" % point)
                last = point
        style = ' stroke-dasharray="%s"' % dash if dash else ""
        self.parts.append('<polyline clip-path="url(#%s)" fill="none" stroke="%s" stroke-width="1.5"%s points="%s"/>'
                          % (frame.name, colour, style, " ".join(points)))

    def marker(self, frame, x_value, y_value, colour):
        self.parts.append('<circle clip-path="url(#%s)" cx="%.1f" cy="%.1f" r="3.5" fill="%s" stroke="black" stroke-width="0.6"/>'
                          % (frame.name, frame.x(x_value), frame.y(y_value), colour))

    def legend(self, top, entries):
        for row, (colour, label, dash) in enumerate(entries):
            position = top + row * 20
            style = ' stroke-dasharray="%s"' % dash if dash else ""
            self.parts.append('<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="2"%s/>'
                              % (LEGEND_LEFT, position, LEGEND_LEFT + 22, position, colour, style))
            self.parts.append(text(LEGEND_LEFT + 28, position + 4, label, 11, "start"))

    def caption(self, words):
        self.parts.append(text(WIDTH / 2, self.height - 10, words, 10, "middle", colour="#404040"))

    def svg(self):
        return ('<?xml version="1.0" encoding="UTF-8"?>\n'
                '<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d" %s>\n%s\n</svg>\n'
                % (WIDTH, self.height, WIDTH, self.height, FONT, "\n".join(self.parts)))


def text(x, y, words, size, anchor, weight=None, rotate=None, colour="black"):
    extra = ' font-weight="%s"' % weight if weight else ""
    if rotate:
        extra += ' transform="rotate(-90 %.1f %.1f)"' % rotate
    return '<text x="%.1f" y="%.1f" font-size="%d" text-anchor="%s" fill="%s"%s>%s</text>' % (
        x, y, size, anchor, colour, extra, escape(words))


def line(x1, y1, x2, y2, colour, dash=None):
    style = ' stroke-dasharray="%s"' % dash if dash else ""
    return '<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s"%s/>' % (x1, y1, x2, y2, colour, style)


def visible(table, low, high):
    return [index for index, value in enumerate(table["frequency"]) if low <= value <= high]


# Each curve is (label, table, crossing). The phase axis stops at -360 degrees, and anything
# below that is clipped.
def bode(title, curves, caption):
    low, high = BODE_HZ
    gains, phases = [], []
    for label, table, cross in curves:
        shown = visible(table, low, high)
        gains += [table["loop_db"][index] for index in shown]
        phases += [table["phase"][index] for index in shown]
    gain_range = outward(min(gains), max(gains), 20)
    phase_range = outward(max(min(phases), -360), max(max(phases), 0), 45)

    drawing = Drawing(title, 600)
    decades = [10.0 ** power for power in range(round(math.log10(low)), round(math.log10(high)) + 1)]
    magnitude = Frame("magnitude", 50, 250, BODE_HZ, gain_range, True)
    phase = Frame("phase", 320, 200, BODE_HZ, phase_range, True)
    drawing.axes(magnitude, "", "loop gain (dB)", decades, frange(gain_range[0], gain_range[1], 20), None)
    drawing.axes(phase, "frequency (Hz)", "loop phase (deg)", decades, frange(phase_range[0], phase_range[1], 45), engineering)
    drawing.reference(magnitude, 0)
    if phase_range[0] <= -180:
        drawing.reference(phase, -180)

    entries = []
    for (label, table, cross), colour in zip(curves, COLOURS):
        drawing.curve(magnitude, table["frequency"], table["loop_db"], colour)
        drawing.curve(phase, table["frequency"], table["phase"], colour)
        if cross is None:
            entries.append((colour, "%s: no 0 dB crossing" % label, None))
            continue
        hz, degrees = cross
        drawing.marker(magnitude, hz, 0, colour)
        drawing.marker(phase, hz, degrees, colour)
        entries.append((colour, "%s: %.3f MHz, %.1f deg" % (label, hz / 1e6, 180 + degrees), None))
    drawing.parts.append(text(LEGEND_LEFT, 62, "0 dB crossing, margin", 11, "start", weight="bold"))
    drawing.legend(82, entries)
    drawing.caption(caption)
    return drawing.svg()


def step(title, curves, caption):
    low, high = STEP_SPAN
    values = []
    traces = []
    for label, table in curves:
        time, entered, output = step_traces(table)
        traces.append((label, time, entered, output))
        values += [value for moment, value in zip(time, output) if low <= moment <= high]
        values += [value for moment, value in zip(time, entered) if low <= moment <= high]
    y_step = nice_step(max(values) - min(values), 6)
    y_range = outward(min(values), max(values), y_step)

    drawing = Drawing(title, 420)
    frame = Frame("step", 50, 300, (low * 1e6, high * 1e6), y_range, False)
    drawing.axes(frame, "time after the step (us)", "change from before the step (mV)",
                 frange(low * 1e6, high * 1e6, 1), frange(y_range[0], y_range[1], y_step), lambda tick: "%g" % tick)
    _, time, entered, _ = traces[0]
    drawing.curve(frame, [moment * 1e6 for moment in time], entered, "black", dash="4 3")
    entries = [("black", "INP", "4 3")]
    for (label, time, entered, output), colour in zip(traces, COLOURS):
        drawing.curve(frame, [moment * 1e6 for moment in time], output, colour)
        entries.append((colour, "OUT, %s" % label, None))
    drawing.legend(62, entries)
    drawing.caption(caption)
    return drawing.svg()


def frange(low, high, step):
    count = int(math.floor((high - low) / step + 1e-9))
    return [low + index * step for index in range(count + 1)]


# run folder
def plots(run, limits, caption):
    corners, loads = corners_and_loads(limits)
    heaviest = loads[-1]

    def load_label(load):
        return "%g pF" % (farads(load) * 1e12)

    def loop(corner, load):
        path = os.path.join(run, "spec", "loop", "%s_cload_%s" % (corner, load), "loop_gain.txt")
        table = read_table(path, LOOP_COLUMNS)
        covers(path, table["frequency"], BODE_HZ[0], BODE_HZ[1], 1, "Hz")
        return table

    def step_table(corner, load):
        path = os.path.join(run, "spec", "step", "%s_cload_%s" % (corner, load), "step.txt")
        table = read_table(path, STEP_COLUMNS)
        covers(path, table["time"], 0, STEP_END, 1e-6, "us")
        return table

    sets = {
        "corners": ([(corner, corner, heaviest) for corner in corners], "at %s on OUT, every corner" % load_label(heaviest)),
        "loads": ([(load_label(load), TYPICAL, load) for load in loads], "at %s, every load on OUT" % TYPICAL),
    }
    loops, steps, crossings = {}, {}, []
    for name, (members, _) in sets.items():
        loops[name] = []
        steps[name] = []
        for label, corner, load in members:
            table = loop(corner, load)
            cross = crossing(table)
            loops[name].append((label, table, cross))
            steps[name].append((label, step_table(corner, load)))
            if cross is None:
                words = "%s cload=%s: no 0 dB crossing" % (corner, load)
            else:
                words = "%s cload=%s: crossing %.5g MHz, margin %.4g deg" % (corner, load, cross[0] / 1e6, 180 + cross[1])
            if words not in crossings:
                crossings.append(words)

    words = "%s, run: %s" % (SCRIPT, caption)
    pictures = {}
    for name, (_, where) in sets.items():
        pictures["hb_nmccb_loop_%s.svg" % name] = bode("hb_nmccb loop gain %s" % where, loops[name], words)
        pictures["hb_nmccb_step_%s.svg" % name] = step("hb_nmccb follower, 10 mV step %s" % where, steps[name], words)
    return pictures, crossings


def scratch_next_to(target):
    handle, path = tempfile.mkstemp(prefix=".%s." % os.path.basename(target), suffix=".svg",
                                    dir=os.path.dirname(os.path.abspath(target)))
    os.close(handle)

    # mkstemp makes the file private, and a plot is for everyone to read
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(path, 0o666 & ~mask)
    return path


def main(arguments):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser = argparse.ArgumentParser(prog="plot_nmccb.py")
    parser.add_argument("--run", required=True, help="the command and commit of the run, for the caption")
    parser.add_argument("--limits", default=os.path.join(root, "signoff", "hb_nmccb.limits.toml"))
    parser.add_argument("source", help="the sign-off run folder, e.g. build/signoff/hb_nmccb")
    parser.add_argument("target", help="the folder for the SVG files")
    options = parser.parse_args(arguments)
    if not options.run.strip():
        parser.error("--run is empty")

    names = ["hb_nmccb_%s_%s.svg" % (kind, name) for kind in ("loop", "step") for name in ("corners", "loads")]
    scratches = []
    try:
        for name in names:
            target = os.path.join(options.target, name)
            if os.path.lexists(target):
                os.remove(target)
        pictures, crossings = plots(options.source, options.limits, options.run.strip())
        os.makedirs(options.target, exist_ok=True)
        for name in names:
            scratch = scratch_next_to(os.path.join(options.target, name))
            scratches.append(scratch)
            with open(scratch, "w") as handle:
                handle.write(pictures[name])
        for name, scratch in zip(names, scratches):
            os.replace(scratch, os.path.join(options.target, name))
        scratches = []
    except (PlotError, OSError) as error:
        print("plot_nmccb: %s" % error, file=sys.stderr)
        return 1
    finally:
        for scratch in scratches:
            if os.path.lexists(scratch):
                os.remove(scratch)
    for line_of_text in crossings:
        print(line_of_text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
