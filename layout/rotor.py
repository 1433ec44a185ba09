#!/usr/bin/env python3
"""Draws the rotor in Magic from the kit's own device generators and writes build/layout/rotor.gds."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GRID = 200  # Magic's internal units per um (magscale 1 2)

# Unit plan, top row first: 0-3 C_H of H0-H3, A-D C_R of CR0-CR3, - dummy tied to VSSA,
# O and T the switch hub (no capacitor), | dummies under the X lines.
# Each C_R has its centroid on the centre (row 3, column 10), and the C_H units are point
# mirrors about it, so every capacitor shares that centroid.
PLAN = [
    "---------------------",
    "-0213230--A--0323120-",
    "-13022311CCDB1322031-",
    "-0213010DBOA-0103120-",
    "-1302231-BTD11322031-",
    "-0213230-A|C-0323120-",
    "----------|----------",
]
ROWS, COLUMNS = len(PLAN), len(PLAN[0])
CENTRE = 10
PITCH_X = 17.51     # bottom plates abut
PITCH_Y = 16.5      # 0.45 um of metal 3 between rows keeps the plates 0.85 um apart (capm.2a)

# MIM unit, drawn around its origin. Its top plate contact is one 0.32 um strip (ccov 1): Magic
# extracts 2.9 fF from it to the unit's own bottom plate, against 22 fF for the full contact.
STRIP_DX, STRIP_HALF, STRIP_REACH = -0.73, 0.165, 7.63
PLATE_HALF = 8.025
BOTTOM_CONTACT = 8.255           # left edge of the unit's own bottom plate contact
SLOT = 4.5                       # H lines run this far beside the strips

# Transistors with the gate contact on one side only: offsets from each device's origin
RING = 0.79                      # guard ring side centre
SHARED, APART = 1.58, 2.05       # pitch with one ring side shared, or with rings apart
STRAP = 0.22                     # source strap left, drain strap right
N_TOP = {"nsw10": 0.655, "nsw12": 0.755, "nsw24": 1.355}    # top of the diffusion
N_PAD = {"nsw10": -0.62, "nsw12": -0.72, "nsw24": -1.32}     # gate contact centre
P_BOTTOM, P_PAD = -0.39, 0.35

GENERATORS = """
proc draw_device {cell generator parameters} {
    global origin
    load $cell -silent
    box values 0 0 0 0
    set values [sky130::${generator}_defaults]
    foreach {key value} $parameters { dict set values $key $value }
    sky130::${generator}_draw $values
    set origin($cell) [lrange [property FIXED_BBOX] 0 1]
}
proc put_cell {cell x y} {
    global origin
    lassign $origin($cell) dx dy
    box values [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    getcell $cell
}
draw_device rotor_mim sky130_fd_pr__cap_mim_m3_1 {w 15.65 l 15.65 ccov 1}
draw_device rotor_nsw12 sky130_fd_pr__nfet_01v8_lvt {w 1.2 l 0.15 topc 0 botc 1 viagl 100 viagr 100}
draw_device rotor_nsw24 sky130_fd_pr__nfet_01v8_lvt {w 2.4 l 0.15 topc 0 botc 1 viagl 100 viagr 100}
draw_device rotor_nsw10 sky130_fd_pr__nfet_01v8_lvt {w 1.0 l 0.15 topc 0 botc 1 viagl 100 viagr 100}
draw_device rotor_psw sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 topc 1 botc 0 viagl 100 viagr 100}
load rotor -silent
"""
CELLS = "rotor_mim rotor_nsw10 rotor_nsw12 rotor_nsw24 rotor_psw rotor"


def um(value):
    return int(round(value * GRID))


def unit_x(column):
    return 8.755 + PITCH_X * column


def unit_y(row):
    return PLATE_HALF + PITCH_Y * (ROWS - 1 - row)


def strip_x(column):
    return unit_x(column) + STRIP_DX


def beside(column, side):
    """Centre of a via4 next to a unit's strip: via4 may not sit on the plate contact."""
    return strip_x(column) + side * (STRIP_HALF + 0.3 + 0.59)


class Layout:
    def __init__(self):
        self.lines = ["drc off", "snap internal"]

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}; paint {layer}")

    def hline(self, layer, x1, x2, y, width=0.3):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.3):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def path(self, layer, points, width=0.3):
        """Straight segments through the points, each running on by half a width at both ends."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, upper, x, y):
        """A stack of contacts between two metals, with pads that meet each layer's enclosure and area."""
        order = ["m1", "m2", "m3", "m4", "m5"]
        cut = {"m2": ("via1", 0.26), "m3": ("via2", 0.28), "m4": ("via3", 0.32), "m5": ("via4", 1.18)}
        pad = {"m1": 0.32, "m2": 0.38, "m3": 0.5, "m4": 1.18 if upper == "m5" else 0.5, "m5": 1.6}
        layers = order[order.index(lower):order.index(upper) + 1]
        for layer in layers:
            self.square(layer, x, y, pad[layer])
        for layer in layers[1:]:
            self.square(cut[layer][0], x, y, cut[layer][1])

    def label(self, name, layer, x, y, size=0.3):
        self.lines.append(f"box values {um(x - size / 2)} {um(y - size / 2)} {um(x + size / 2)} {um(y + size / 2)}")
        self.lines.append(f"label {name} FreeSans 0.3 0 0 0 c {layer}")

    def put(self, cell, x, y):
        self.lines.append(f"put_cell {cell} {um(x)} {um(y)}")


class Rotor:
    def __init__(self):
        self.draw = Layout()
        self.landings = {net: [] for net in range(4)}
        self.h_bus = {0: -2.1, 1: -3.3, 2: -4.5, 3: -5.7}
        self.hub_left = unit_x(CENTRE) - PITCH_X / 2
        self.hub_right = unit_x(CENTRE) + PITCH_X / 2
        self.hub_base = unit_y(4) - PITCH_Y / 2        # bottom of the hub, two units tall

    # Capacitor array
    def array(self):
        d = self.draw
        for row in range(ROWS):
            for column in range(COLUMNS):
                kind = PLAN[row][column]
                if kind in "OT":
                    continue
                d.put("rotor_mim", unit_x(column), unit_y(row))
                if kind == "-" and row < ROWS - 1:
                    # dummy: top plate to its own bottom plate contact
                    d.hline("m4", strip_x(column), unit_x(column) + BOTTOM_CONTACT + 0.1, unit_y(row) - 4)

        # metal 3 between the rows joins the bottom plates into one sheet, except around the hub
        for row in range(ROWS - 1):
            y = unit_y(row) - PLATE_HALF
            for column in range(COLUMNS):
                if PLAN[row][column] in "OT" or PLAN[row + 1][column] in "OT":
                    continue
                d.rect("m3", unit_x(column) - PITCH_X / 2, y - (PITCH_Y - 2 * PLATE_HALF), unit_x(column) + PITCH_X / 2, y)

        # bottom row dummies and the dummies under the X lines reach a VSSA rail below the array
        d.rect("m3", 0, -1.4, PITCH_X * COLUMNS, 0)
        for column in range(COLUMNS):
            d.vline("m4", strip_x(column), -1.25, unit_y(ROWS - 1) - STRIP_REACH + 0.1, 0.33)
            d.via("m3", "m4", strip_x(column), -0.95)
        d.vline("m4", strip_x(CENTRE), unit_y(6) + STRIP_REACH - 0.1, unit_y(5) - STRIP_REACH + 0.1, 0.33)

        # C_R units of one capacitor stacked in a column share one strip
        for row in range(ROWS - 1):
            for column in range(COLUMNS):
                kind = PLAN[row][column]
                if kind in "ABCD" and PLAN[row + 1][column] == kind:
                    d.vline("m4", strip_x(column), unit_y(row + 1) + STRIP_REACH - 0.1, unit_y(row) - STRIP_REACH + 0.1, 0.33)

    # History capacitors: a line per net and column, beside the strips, down to the H buses
    def history(self):
        d = self.draw
        for column in range(COLUMNS):
            nets = {}
            for row in range(ROWS):
                if PLAN[row][column] in "0123":
                    nets.setdefault(int(PLAN[row][column]), []).append(row)
            order = sorted(nets, key=lambda net: min(nets[net]))
            for index, net in enumerate(order):
                # left first; a lone net keeps to the left, clear of the C_R routes heading for the hub
                x = strip_x(column) + (-1 if index == 0 else 1) * SLOT
                d.vline("m4", x, self.h_bus[net], unit_y(min(nets[net])) + 0.15)
                for row in nets[net]:
                    d.hline("m4", strip_x(column), x, unit_y(row))
                d.via("m3", "m4", x, self.h_bus[net])
                self.landings[net].append(x)

    def h_buses(self):
        for net, y in self.h_bus.items():
            xs = self.landings[net]
            self.draw.hline("m3", min(xs) - 0.4, max(xs) + 0.4, y, 0.5)
            self.draw.label(f"H{net}", "m3", min(xs) - 0.1, y)

    # Transmission gate: nfet below, pfet above, joined by their straps
    def gate(self, x, nfet, n_top, p_bottom):
        d = self.draw
        d.put("rotor_" + nfet, x, n_top - N_TOP[nfet])
        d.put("rotor_psw", x, p_bottom - P_BOTTOM)
        for side in (-1, 1):
            d.vline("m1", x + side * STRAP, n_top - 0.05, p_bottom + 0.05, 0.23)

    def stub(self, x, y_pad, y_bus):
        self.draw.vline("m1", x, min(y_pad, y_bus), max(y_pad, y_bus), 0.29)
        self.draw.via("m1", "m2", x, y_bus)

    def rails(self, devices, y_n, y_p):
        for x in sorted({round(x + side * RING, 3) for x in devices for side in (-1, 1)}):
            self.draw.via("m1", "m2", x, y_n)
            self.draw.via("m1", "m2", x, y_p)

    # Switch strip under the array: rotator and precharge gates beside the X pins
    def strip(self):
        d = self.draw
        n_top, p_bottom = -13.4, -10.79
        p_origin = p_bottom - P_BOTTOM
        self.n_rail, self.p_rail = -14.4, p_origin
        level = {"h": -11.2, "a": -11.8, "b": -12.4, "vcm": -13.0}
        n_bus = {"RT0": -16.0, "RT1": -16.6, "RT2": -17.2, "RT3": -17.8, "PCH": -18.4}
        p_bus = {"RT0B": -6.6, "RT1B": -7.2, "RT2B": -7.8, "RT3B": -8.4, "PCHB": -9.0}
        left = [173.9 - SHARED * index for index in range(8)][::-1]
        precharge = [left[0] - APART - SHARED * index for index in range(4)][::-1]
        right = [193.8 + SHARED * index for index in range(8)]
        groups = {2: left[0:4], 1: left[4:8], 3: right[0:4], 0: right[4:8]}
        self.x_line = {1: 180.05, 2: 182.1, 0: 184.15, 3: 186.2}
        track = {1: "a", 2: "b", 3: "a", 0: "b"}

        for x in precharge:
            self.gate(x, "nsw10", n_top, p_bottom)
        for x in left + right:
            self.gate(x, "nsw12", n_top, p_bottom)
        self.rails(precharge + left + right, self.n_rail, self.p_rail)
        d.hline("m2", 5.0, right[-1] + 1.0, self.n_rail, 0.4)
        d.hline("m2", precharge[0] - 1.0, right[-1] + 1.0, self.p_rail, 0.4)
        d.via("m2", "m3", 5.0, self.n_rail)
        d.vline("m3", 5.0, self.n_rail, -0.5, 0.5)
        d.label("VDDA", "m2", precharge[0] - 0.6, self.p_rail)

        start = precharge[0] - 4.0
        for buses in (n_bus, p_bus):
            for name, y in buses.items():
                end = precharge[-1] if name.startswith("PCH") else right[-1]
                d.hline("m2", start, end + 0.3, y)
                d.label(name, "m2", start + 0.3, y)

        n_pad = {kind: n_top - N_TOP[kind] + N_PAD[kind] for kind in N_TOP}
        p_pad = p_origin + P_PAD

        # precharge: H_j on the source, VCM on the drain
        for net, x in enumerate(precharge):
            self.stub(x, n_pad["nsw10"], n_bus["PCH"])
            self.stub(x, p_pad, p_bus["PCHB"])
            self.riser(x - STRAP, level["h"], net)
            d.via("m1", "m2", x + STRAP, level["vcm"])
        self.vcm_track = level["vcm"]
        d.hline("m2", precharge[0] + STRAP - 0.2, 177.45, level["vcm"])

        # rotator: state u connects X_k to H_((k - u) mod 4)
        for k, devices in groups.items():
            for u, x in enumerate(devices):
                self.stub(x, n_pad["nsw12"], n_bus[f"RT{u}"])
                self.stub(x, p_pad, p_bus[f"RT{u}B"])
                d.via("m1", "m2", x - STRAP, level[track[k]])
                self.riser(x + STRAP, level["h"], (k - u) % 4)
            xs = [x - STRAP for x in devices] + [self.x_line[k]]
            d.hline("m2", min(xs) - 0.2, max(xs) + 0.2, level[track[k]])
            d.via("m2", "m4", self.x_line[k], level[track[k]])
        self.strip_bottom = -19.6

    def riser(self, x, y, net):
        """From a gate's strap up to its H bus."""
        self.draw.via("m1", "m4", x, y)
        self.draw.vline("m4", x, y, self.h_bus[net])
        self.draw.via("m3", "m4", x, self.h_bus[net])
        self.landings[net].append(x)

    # Switch hub in the array: C_R connect gates in one tier, reset gates in the tier above
    def hub(self):
        d = self.draw
        base = self.hub_base
        y = lambda offset: base + offset
        order = ["B", "C", "A", "D"]                   # C_R of each gate column, left to right
        devices = [self.x_line["ABCD".index(cr)] + STRAP for cr in order]
        spine = {cr: x + 1.0 for cr, x in zip(order, devices)}
        self.spine = spine

        tiers = {"connect": (y(5.0), y(6.8), "nsw24"), "reset": (y(11.5), y(13.3), "nsw10")}
        bus = {"CON": y(1.3), "CONB": y(8.7), "RST": y(9.3), "RSTB": y(15.2)}
        vssa = {"connect": y(5.0) - N_TOP["nsw24"], "reset": y(11.5) - N_TOP["nsw10"]}
        vdda = {"connect": y(6.8) - P_BOTTOM, "reset": y(13.3) - P_BOTTOM}
        gates = {"connect": ("CON", "CONB"), "reset": ("RST", "RSTB")}
        for tier, (n_top, p_bottom, kind) in tiers.items():
            for x in devices:
                self.gate(x, kind, n_top, p_bottom)
                self.stub(x, n_top - N_TOP[kind] + N_PAD[kind], bus[gates[tier][0]])
                self.stub(x, p_bottom - P_BOTTOM + P_PAD, bus[gates[tier][1]])
            self.rails(devices, vssa[tier], vdda[tier])

        level_x, level_cr_c, level_cr_r, level_vcm = y(5.35), y(6.2), y(11.9), y(12.6)
        for cr, x in zip(order, devices):
            d.via("m1", "m4", x - STRAP, level_x)                     # X on the connect source
            for strap, level in ((x + STRAP, level_cr_c), (x - STRAP, level_cr_r)):
                d.via("m1", "m3", strap, level)                       # C_R on connect drain, reset source
                d.hline("m3", strap, spine[cr], level, 0.5)
                d.via("m3", "m4", spine[cr], level)
            d.via("m1", "m2", x + STRAP, level_vcm)                   # VCM on the reset drain

        # X lines from the pins, up the centre column to the connect gates
        for k, x in self.x_line.items():
            d.vline("m4", x, self.strip_bottom + 0.2, level_x)
            d.label(f"X{k}", "m4", x, self.strip_bottom + 0.4)

        # control and supply lines from the strip, in metal 1 under the dummies of the centre column
        right = devices[-1] + 0.875
        lines = {"CON": 175.45, "RST": 176.05, "CONB": 176.65, "VCM": 177.25, "VDDA": 188.3, "RSTB": 188.9}
        ends = {"CON": bus["CON"], "RST": bus["RST"], "CONB": bus["CONB"], "VCM": level_vcm,
                "VDDA": vdda["reset"], "RSTB": bus["RSTB"]}
        for name, x in lines.items():
            bottom = self.p_rail if name == "VDDA" else self.strip_bottom + 0.2
            d.vline("m1", x, bottom, ends[name])
            d.via("m1", "m2", x, ends[name])
            if name == "VDDA":
                d.via("m1", "m2", x, bottom)
                d.via("m1", "m2", x, vdda["connect"])
            else:
                d.label(name, "m1", x, self.strip_bottom + 0.4)
        d.via("m1", "m2", lines["VCM"], self.vcm_track)
        for name in ("CON", "RST", "CONB"):
            d.hline("m2", lines[name] - 0.2, devices[-1] + 0.3, bus[name])
        d.hline("m2", devices[0] - 0.3, lines["RSTB"] + 0.2, bus["RSTB"])
        d.hline("m2", lines["VCM"] - 0.2, devices[-1] + STRAP + 0.2, level_vcm)
        for tier in tiers:
            d.hline("m2", devices[0] - 1.0, lines["VDDA"] + 0.2, vdda[tier], 0.4)
            # VSSA from the bottom plate of the unit on the left, through a metal 3 tab
            d.rect("m3", self.hub_left, vssa[tier] - 0.25, self.hub_left + 0.8, vssa[tier] + 0.25)
            d.via("m2", "m3", self.hub_left + 0.45, vssa[tier])
            d.hline("m2", self.hub_left + 0.45, right + 0.2, vssa[tier], 0.4)

        self.fan_out()

    def fan_out(self):
        """C_R from the hub to each capacitor's three units."""
        d = self.draw
        s = self.spine
        y = lambda offset: self.hub_base + offset
        low_a, low_c = y(1.5), y(2.3)

        # CR0: units (1,10), (3,11), (5,9)
        d.vline("m4", s["A"], low_a, y(30.5))
        d.hline("m4", strip_x(11), 191.0, y(23.0))
        d.via("m3", "m4", 191.0, y(23.0))
        d.hline("m3", s["A"], 191.0, y(23.0))
        d.via("m3", "m4", s["A"], y(23.0))
        self.plate_via(9, 1, unit_y(5))
        d.path("m5", [(beside(9, 1), unit_y(5)), (176.2, unit_y(5)), (176.2, low_a)], 1.6)
        d.via("m3", "m5", 176.2, low_a)
        d.hline("m3", 176.2, s["A"], low_a)
        d.via("m3", "m4", s["A"], low_a)
        top = unit_y(1) - STRIP_REACH
        d.path("m4", [(s["A"], y(30.5)), (186.7, y(30.5)), (186.7, top + 0.05), (strip_x(10), top + 0.05)])

        # CR1: units (2,12), (3,9), (4,9)
        d.vline("m4", s["B"], y(6.2), y(26.5))
        self.plate_via(9, 1, y(20.75))
        d.hline("m5", beside(9, 1), 177.3, y(20.75), 1.6)
        d.via("m4", "m5", 177.3, y(20.75))
        d.hline("m4", 177.3, s["B"], y(20.75))
        d.via("m3", "m4", s["B"], y(26.5))
        d.hline("m3", s["B"], 191.0, y(26.5))
        d.via("m3", "m5", 191.0, y(26.5))
        d.path("m5", [(191.0, y(26.5)), (222.0, y(26.5)), (222.0, unit_y(2) - 4.2), (beside(12, 1), unit_y(2) - 4.2)], 1.6)
        self.plate_via(12, 1, unit_y(2) - 4.2)

        # CR2: units (2,9), (2,10), (5,11); its spine runs on into the strip of (2,10)
        d.path("m4", [(s["C"], low_c), (s["C"], self.hub_base + 32.0), (strip_x(10), self.hub_base + 32.0)])
        d.vline("m4", strip_x(10), self.hub_base + 32.0, unit_y(2) - STRIP_REACH + 0.1, 0.33)
        self.plate_via(9, 1, unit_y(2) + 3.3)
        d.hline("m5", beside(9, 1), beside(10, -1), unit_y(2) + 3.3, 1.6)
        self.plate_via(10, -1, unit_y(2) + 3.3)
        self.plate_via(11, -1, unit_y(5))
        d.path("m5", [(beside(11, -1), unit_y(5)), (191.2, unit_y(5)), (191.2, low_c)], 1.6)
        d.via("m3", "m5", 191.2, low_c)
        d.hline("m3", s["C"], 191.2, low_c)
        d.via("m3", "m4", s["C"], low_c)

        # CR3: units (2,11), (3,8), (4,11)
        d.vline("m4", s["D"], y(6.2), y(31.5))
        d.hline("m4", s["D"], strip_x(11), y(15.75))
        d.via("m3", "m4", s["D"], y(25.0))
        d.hline("m3", 177.0, s["D"], y(25.0))
        d.via("m3", "m5", 177.0, y(25.0))
        d.hline("m5", beside(8, 1), 177.0, y(25.0), 1.6)
        self.plate_via(8, 1, y(25.0))
        d.path("m4", [(s["D"], y(31.5)), (190.3, y(31.5)), (190.3, unit_y(2) - 1.7)])
        d.via("m4", "m5", 190.3, unit_y(2) - 1.7)
        d.hline("m5", 190.3, beside(11, -1), unit_y(2) - 1.7, 1.6)
        self.plate_via(11, -1, unit_y(2) - 1.7)

    def plate_via(self, column, side, y):
        """Up to metal 5 from a unit's top plate, beside its contact strip."""
        self.draw.hline("m4", strip_x(column), beside(column, side), y, 0.5)
        self.draw.via("m4", "m5", beside(column, side), y)

    def script(self, out):
        self.array()
        self.history()
        self.strip()
        self.hub()
        self.h_buses()
        self.draw.label("VSSA", "m3", 2.0, -0.7)
        return "\n".join([GENERATORS] + self.draw.lines + [
            "select top cell", f"writeall force {CELLS}",
            f"gds write {out / 'rotor.gds'}", "quit -noprompt", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    # Magic loads a cell that is already on disk instead of starting it afresh
    for old in [*out.glob("*.mag"), out / "rotor.gds"]:
        old.unlink(missing_ok=True)
    (out / "rotor.tcl").write_text(Rotor().script(out))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(out / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "rotor.tcl"],
                              cwd=out, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (out / "magic.log").read_text(errors="replace")
    if done.returncode or not (out / "rotor.gds").is_file() or "Error" in text:
        sys.exit(f"rotor.py: Magic failed, see {out / 'magic.log'}")


if __name__ == "__main__":
    main()
