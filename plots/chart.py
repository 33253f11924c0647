"""Small charts for the datasheet, drawn as a layout and rendered to PNG by KLayout.

The machine has no plotting package, and KLayout's Python, which already draws the layout plots, can
render shapes and stroke-font text; one chart unit is one pixel of the image.
"""

import math
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from plot import tag_png  # noqa: E402

BLACK = 0x000000
GREY = 0xc8c8c8
COLOURS = [0x1f77b4, 0xd62728, 0x2ca02c, 0x9467bd, 0xff7f0e, 0x8c564b]
FONT = 2
TEXT_SIZE = 11.0
LABEL_SIZE = 12.0


class ChartError(Exception):
    pass


def nice_ticks(low, high, count=5):
    """Round tick values that cover [low, high] with about count steps."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ChartError(f"empty axis range {low} to {high}")
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = min((factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw), default=10 * power)
    first = math.floor(low / step + 1e-9) * step
    ticks = []
    value = first
    while value <= high + step * 1e-6:
        if value >= low - step * 1e-6:
            ticks.append(round(value, 12))
        value += step
    return ticks


def span(values, margin=0.05, floor=None):
    """Axis range around values, widened by a share of their spread and snapped to round ticks."""
    values = [value for value in values if value is not None]
    if not values:
        raise ChartError("no values to plot")
    low, high = min(values), max(values)
    if high == low:
        low, high = low - 1, high + 1
    width = high - low
    low, high = low - margin * width, high + margin * width
    if floor is not None:
        low = max(low, floor)
    ticks = nice_ticks(low, high)
    step = ticks[1] - ticks[0] if len(ticks) > 1 else width
    return math.floor(low / step + 1e-9) * step, math.ceil(high / step - 1e-9) * step


def label(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


class Panel:
    """One pair of axes inside a chart, box given as (left, bottom, right, top) in chart units."""

    def __init__(self, chart, box, x_range, y_range, x_label="", y_label="", title="",
                 x_ticks=None, y_ticks=None, x_tick_labels=None, grid=True):
        self.chart = chart
        self.left, self.bottom, self.right, self.top = box
        self.x_low, self.x_high = x_range
        self.y_low, self.y_high = y_range
        if self.x_high <= self.x_low or self.y_high <= self.y_low:
            raise ChartError("a panel needs increasing ranges")
        x_ticks = nice_ticks(*x_range) if x_ticks is None else x_ticks
        y_ticks = nice_ticks(*y_range) if y_ticks is None else y_ticks
        x_tick_labels = [label(tick) for tick in x_ticks] if x_tick_labels is None else x_tick_labels

        if grid:
            for tick in y_ticks:
                self.chart.path([(self.left, self.y(tick)), (self.right, self.y(tick))], GREY, 0.6)
            for tick in x_ticks:
                self.chart.path([(self.x(tick), self.bottom), (self.x(tick), self.top)], GREY, 0.6)
        frame = [(self.left, self.bottom), (self.right, self.bottom), (self.right, self.top),
                 (self.left, self.top), (self.left, self.bottom)]
        self.chart.path(frame, BLACK, 1.0)
        for tick, text in zip(x_ticks, x_tick_labels):
            self.chart.path([(self.x(tick), self.bottom), (self.x(tick), self.bottom + 4)], BLACK, 1.0)
            self.chart.text(self.x(tick), self.bottom - 6, text, halign="center", valign="top")
        for tick in y_ticks:
            self.chart.path([(self.left, self.y(tick)), (self.left + 4, self.y(tick))], BLACK, 1.0)
            self.chart.text(self.left - 5, self.y(tick), label(tick), halign="right", valign="center")
        if x_label:
            self.chart.text((self.left + self.right) / 2, self.bottom - 24, x_label, LABEL_SIZE,
                            halign="center", valign="top")
        if y_label:
            self.chart.text(self.left - 46, (self.bottom + self.top) / 2, y_label, LABEL_SIZE,
                            halign="center", valign="bottom", vertical=True)
        if title:
            self.chart.text((self.left + self.right) / 2, self.top + 6, title, LABEL_SIZE,
                            halign="center", valign="bottom")

    def x(self, value):
        return self.left + (value - self.x_low) / (self.x_high - self.x_low) * (self.right - self.left)

    def y(self, value):
        return self.bottom + (value - self.y_low) / (self.y_high - self.y_low) * (self.top - self.bottom)

    def inside(self, x, y):
        return self.x_low <= x <= self.x_high and self.y_low <= y <= self.y_high

    def line(self, xs, ys, colour, width=2.0, dashed=False):
        points = [(self.x(x), self.y(y)) for x, y in zip(xs, ys) if self.inside(x, y)]
        if len(points) < 2:
            raise ChartError("a line needs two points inside its panel")
        if not dashed:
            self.chart.path(points, colour, width)
            return
        dash, travelled = 6.0, 0.0
        for start, stop in zip(points, points[1:]):
            length = math.dist(start, stop)
            position = 0.0
            while position < length:
                into = travelled % (2 * dash)
                step = min(dash - into % dash, length - position)
                if into < dash:
                    a, b = position / length, (position + step) / length
                    self.chart.path([(start[0] + a * (stop[0] - start[0]), start[1] + a * (stop[1] - start[1])),
                                     (start[0] + b * (stop[0] - start[0]), start[1] + b * (stop[1] - start[1]))],
                                    colour, width)
                position += step
                travelled += step

    def marker(self, x, y, colour, size=4.0, hollow=False):
        if not self.inside(x, y):
            raise ChartError(f"marker ({x}, {y}) lies outside its panel")
        cx, cy = self.x(x), self.y(y)
        if hollow:
            self.chart.path([(cx - size, cy - size), (cx + size, cy + size)], colour, 1.6)
            self.chart.path([(cx - size, cy + size), (cx + size, cy - size)], colour, 1.6)
        else:
            self.chart.box(cx - size, cy - size, cx + size, cy + size, colour)

    def bar(self, x_left, x_right, height, colour, base=0.0):
        low, high = sorted((base, height))
        low, high = max(low, self.y_low), min(high, self.y_high)
        if high > low:
            self.chart.box(self.x(x_left), self.y(low), self.x(x_right), self.y(high), colour)

    def hline(self, value, colour=BLACK, width=1.2, dashed=True):
        self.line([self.x_low, self.x_high], [value, value], colour, width, dashed)

    def vline(self, value, colour=BLACK, width=1.2, dashed=True):
        self.line([value, value], [self.y_low, self.y_high], colour, width, dashed)

    def note(self, x_share, y_share, text, size=TEXT_SIZE, halign="left", valign="top"):
        """Text at a share of the panel's width and height."""
        self.chart.text(self.left + x_share * (self.right - self.left),
                        self.bottom + y_share * (self.top - self.bottom), text, size, halign, valign)

    def legend(self, entries, x_share=0.03, y_share=0.97):
        """Entries (text, colour, kind) with kind 'line', 'box' or 'cross', listed from the given corner."""
        x = self.left + x_share * (self.right - self.left)
        y = self.bottom + y_share * (self.top - self.bottom)
        for text, colour, kind in entries:
            y -= 8
            if kind == "line":
                self.chart.path([(x, y), (x + 18, y)], colour, 2.0)
            elif kind == "cross":
                self.chart.path([(x + 5, y - 4), (x + 13, y + 4)], colour, 1.6)
                self.chart.path([(x + 5, y + 4), (x + 13, y - 4)], colour, 1.6)
            else:
                self.chart.box(x + 4, y - 4, x + 14, y + 4, colour)
            self.chart.text(x + 24, y, text, halign="left", valign="center")
            y -= 8


class Chart:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("chart")
        self.layers = {}
        self.texts = self.layout.layer(1000, 0)
        self.cell.shapes(self.layout.layer(999, 0)).insert(db.DBox(0, 0, width, height))
        self.background = self.layout.layer(999, 0)

    def layer(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[colour]

    def path(self, points, colour, width):
        self.cell.shapes(self.layer(colour)).insert(db.DPath([db.DPoint(x, y) for x, y in points], width))

    def box(self, left, bottom, right, top, colour):
        self.cell.shapes(self.layer(colour)).insert(db.DBox(left, bottom, right, top))

    def text(self, x, y, string, size=TEXT_SIZE, halign="left", valign="bottom", vertical=False):
        rotation = db.DTrans.R90 if vertical else db.DTrans.R0
        shape = db.DText(string, db.DTrans(rotation, db.DVector(x, y)))
        shape.size = size
        shape.font = FONT
        shape.halign = {"left": db.DText.HAlignLeft, "center": db.DText.HAlignCenter, "right": db.DText.HAlignRight}[halign]
        shape.valign = {"bottom": db.DText.VAlignBottom, "center": db.DText.VAlignCenter, "top": db.DText.VAlignTop}[valign]
        self.cell.shapes(self.texts).insert(shape)

    def panel(self, *args, **keywords):
        return Panel(self, *args, **keywords)

    def save(self, path, comment):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.set_config("text-lazy-rendering", "false")
        view.set_config("apply-text-trans", "true")
        view.set_config("text-color", "#000000")
        view.set_config("text-font", str(FONT))
        index = view.show_layout(self.layout, False)
        layers = [(self.background, 0xffffff)] + [(number, colour) for colour, number in self.layers.items()]
        # the view marks each text's origin in its layer's colour, and text-color draws the letters
        layers.append((self.texts, 0xffffff))
        for number, colour in layers:
            node = lay.LayerPropertiesNode()
            node.source_layer_index = number
            node.source_cellview = index
            node.frame_color = colour
            node.fill_color = colour
            node.dither_pattern = 0
            node.width = 1
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        frame = db.DBox(0, 0, self.width, self.height)
        view.zoom_box(frame)
        view.save_image_with_options(str(path), int(self.width), int(self.height), 0, 2, 0, frame, False)
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise ChartError(f"no image written to {path}")
        tag_png(str(path), comment)
