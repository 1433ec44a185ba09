#!/usr/bin/env python3
"""Draws the rotor in Magic from the kit's own device generators and writes build/layout/rotor.gds."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GRID = 200  # Magic's internal units per um (magscale 1 2)

# Unit plan, top row first: 0-3 C_H of H0-H3, A-D the fixed units of CR0-CR3, a-d the switched
# units CRN0-CRN3, - dummy tied to VSSA, O the switch hub (no capacitor), | dummies under the X lines.
# Every capacitor but the switched units is made of point mirror pairs about the centre (between
# rows 3 and 4, column 9), so the C_H and the narrow C_R share that centroid. The switched units take
# the corners of the C_R columns: in wide mode each C_R's centroid lies a third of the way from the
# centre to its switched unit, 41.25 um up or down and 17.51 um aside, so 13.75 um and 5.84 um.
PLAN = [
    "-------------------",
    "-021302-a-b-312031-",
    "-130213-COD-203120-",
    "-021302-BOA-312031-",
    "-130213-AOB-203120-",
    "-021302-DOC-312031-",
    "-130213-c|d-203120-",
    "---------|---------",
]
ROWS, COLUMNS = len(PLAN), len(PLAN[0])
CENTRE = 9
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
WELL = (1.055, 1.13)            # half sides of the pfet's nwell
VSSA_X = 5.0                    # metal 3 line from the strip's VSSA rail up to the array's bottom plates
SHIELD_GAP = 0.55               # VSSA shield above the RT0B bus, 0.25 um clear of it (m2.2 asks 0.14)
SHIELD_M3 = 0.05                # metal 3 shield over RT0B, 0.45 um clear of the H3 bus (m3.2 asks 0.3)

# Hub: inner strap of each gate column from the centre, left to right CR2, CR0, CR1, CR3. Each half
# holds a diagonal pair (I+ and I-, Q+ and Q-), whose spines and risers couple most, so that coupling
# turns with the rotation. The control lines that switch run in metal 1 down the middle, where every
# C_R, with one exit to each side, crosses each of them once; the static ones run at the edges.
HUB_X = (-4.78, -1.53, 1.53, 4.78)
HUB_ORDER = ("C", "A", "B", "D")
HUB_EDGE = 8.6
CONTROL = {"CON": -3.4, "VCM": -8.1, "VDDA": -7.65, "CONB": -0.42, "RST": 0.0, "RSTB": 0.42,
           "HLD": 8.1, "HLDB": 8.55}
CON_SPAN = 5.3                     # the CON bus only reaches the connect gates, clear of the risers
SPINE, RISER_GAP = 1.2, 2.3        # C_R spine and CRN riser, outward from each device
SPINE_SPAN = (5.95, 53.0)
RISER_SPAN = (2.0, 64.5)           # metal 3 keeps 1.34 um from the MIMs above and below (capm.11)
PAD = 7.3                          # exits change to metal 5 this far from the centre, inside the walls
# Gate tiers: n-gate bus of each, from the bottom of the hub
TIERS = {"connect": 1.3, "reset": 23.5, "join": 30.0, "hold": 36.7}
# Exits (C_R, side, height): each fixed unit is reached straight across from the hub, in two bands
# between the tiers, with each exit inside its unit's row. Every C_R has one long exit, across the
# hub, and the two long ones in a row keep 3.4 um apart.
EXITS = [("D", -1, 12.0), ("C", 1, 15.4), ("A", -1, 18.7), ("B", 1, 18.7),
         ("B", -1, 45.0), ("A", 1, 48.4), ("C", -1, 52.5), ("D", 1, 52.5)]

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
        self.hub_base = unit_y(5) - PITCH_Y / 2        # bottom of the hub, four units tall
        self.exit_at = {}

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
        d.vline("m4", strip_x(CENTRE), unit_y(ROWS - 1) + STRIP_REACH - 0.1, unit_y(ROWS - 2) - STRIP_REACH + 0.1, 0.33)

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
        middle = unit_x(CENTRE)
        left = [middle - 9.955 - SHARED * index for index in range(8)][::-1]
        precharge = [left[0] - APART - SHARED * index for index in range(4)][::-1]
        right = [middle + 9.945 + SHARED * index for index in range(8)]
        groups = {2: left[0:4], 1: left[4:8], 3: right[0:4], 0: right[4:8]}
        self.x_line = {k: middle + offset for k, offset in zip((2, 0, 1, 3), HUB_X)}
        track = {1: "a", 2: "b", 3: "a", 0: "b"}

        for x in precharge:
            self.gate(x, "nsw10", n_top, p_bottom)
        for x in left + right:
            self.gate(x, "nsw12", n_top, p_bottom)
        self.rails(precharge + left + right, self.n_rail, self.p_rail)
        d.hline("m2", 5.0, right[-1] + 1.0, self.n_rail, 0.4)
        d.hline("m2", precharge[0] - 1.0, right[-1] + 1.0, self.p_rail, 0.4)
        d.via("m2", "m3", VSSA_X, self.n_rail)
        d.vline("m3", VSSA_X, self.n_rail, -0.5, 0.5)
        d.label("VDDA", "m2", precharge[0] - 0.6, self.p_rail)

        start = precharge[0] - 4.0
        for buses in (n_bus, p_bus):
            for name, y in buses.items():
                end = precharge[-1] if name.startswith("PCH") else right[-1]
                d.hline("m2", start, end + 0.3, y)
                d.label(name, "m2", start + 0.3, y)
        # VSSA shields between the H buses and the rotator's p-gate buses, one in metal 2 beside RT0B and
        # one in metal 3 over it: without them the nearest H bus (H3) took 1.2 fF from RT0B, against
        # about 0.1 fF for the others, and shifted in state 0 only
        shield = p_bus["RT0B"] + SHIELD_GAP
        d.hline("m2", min(start, VSSA_X - 0.3), right[-1] + 0.3, shield)
        d.via("m2", "m3", VSSA_X, shield)
        d.hline("m3", min(start, VSSA_X - 0.3), right[-1] + 0.3, p_bus["RT0B"] + SHIELD_M3)

        n_pad = {kind: n_top - N_TOP[kind] + N_PAD[kind] for kind in N_TOP}
        p_pad = p_origin + P_PAD

        # precharge: H_j on the source, VCM on the drain
        for net, x in enumerate(precharge):
            self.stub(x, n_pad["nsw10"], n_bus["PCH"])
            self.stub(x, p_pad, p_bus["PCHB"])
            self.riser(x - STRAP, level["h"], net)
            d.via("m1", "m2", x + STRAP, level["vcm"])
        self.vcm_track = level["vcm"]
        d.hline("m2", precharge[0] + STRAP - 0.2, middle + CONTROL["VCM"] + 0.2, level["vcm"])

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

    # Switch hub: four gate columns, one per C_R, mirrored about the centre of the hub
    def hub(self):
        d = self.draw
        middle = unit_x(CENTRE)
        y = lambda offset: self.hub_base + offset
        left, right = middle - HUB_EDGE, middle + HUB_EDGE
        kinds = {"connect": "nsw24", "reset": "nsw10", "join": "nsw12", "hold": "nsw10"}
        n_bus = {"connect": "CON", "reset": "RST", "join": "HLDB", "hold": "HLD"}
        p_bus = {"connect": "CONB", "reset": "RSTB", "join": "HLD", "hold": "HLDB"}
        reach = {"nsw24": 3.7, "nsw12": 2.4, "nsw10": 2.2}        # n-gate bus to top of diffusion
        buses, walls = [], []
        self.spine, self.riser_x = {}, {}

        for tier, kind in kinds.items():
            n_bus_y = y(TIERS[tier])
            n_top = n_bus_y + reach[kind]
            p_bottom = n_top + 1.8
            p_bus_y = p_bottom + 1.9
            lower, upper = n_top + 0.35, n_top + 1.2
            centres = []
            for offset, cr in zip(HUB_X, HUB_ORDER):
                side = -1 if offset < 0 else 1
                x = middle + offset + side * STRAP         # device centre; the inner strap is on HUB_X
                centres.append(x)
                inner, outer = x - side * STRAP, x + side * STRAP
                spine, riser = x + side * SPINE, x + side * RISER_GAP
                self.spine[cr], self.riser_x[cr] = spine, riser
                self.gate(x, kind, n_top, p_bottom)
                self.stub(x, n_top - N_TOP[kind] + N_PAD[kind], n_bus_y)
                self.stub(x, p_bottom - P_BOTTOM + P_PAD, p_bus_y)
                if tier == "connect":
                    d.via("m1", "m4", inner, lower)                   # X from below
                if tier in ("connect", "reset", "join"):
                    level = upper if tier == "connect" else lower
                    d.via("m1", "m3", outer, level)                   # C_R
                    d.hline("m3", outer, spine, level, 0.5)
                if tier in ("reset", "hold"):
                    d.via("m1", "m2", inner, upper)                   # VCM
                if tier == "join":
                    d.via("m1", "m2", inner, upper)                   # CRN
                    d.hline("m2", inner, riser, upper)
                    d.via("m2", "m3", riser, upper)
                if tier == "hold":
                    d.via("m1", "m2", outer, lower)
                    d.hline("m2", outer, riser, lower)
                    d.via("m2", "m3", riser, lower)
            vssa, vdda = n_top - N_TOP[kind], p_bottom - P_BOTTOM
            self.rails(centres, vssa, vdda)
            # one well for the tier's pfets: the outer pairs stand closer than nwell.2a allows
            d.rect("nwell", centres[0] - WELL[0], vdda - WELL[1], centres[-1] + WELL[0], vdda + WELL[1])
            buses += [(n_bus[tier], n_bus_y), (p_bus[tier], p_bus_y)]
            if tier in ("reset", "hold"):
                buses.append(("VCM", upper))
            buses.append(("VDDA", vdda))
            # VSSA from the bottom plate of the unit on the left, through a metal 3 tab. On the right
            # the unit's MIM comes within 0.2 um of the edge, so no metal 3 goes near it.
            d.rect("m3", self.hub_left, vssa - 0.25, self.hub_left + 0.8, vssa + 0.25)
            d.via("m2", "m3", self.hub_left + 0.45, vssa)
            d.hline("m2", self.hub_left + 0.45, right, vssa, 0.4)

        # every bus spans the hub, so that each spine and riser crosses the same lines
        for name, level in buses:
            span = CON_SPAN if name == "CON" else HUB_EDGE
            d.hline("m2", middle - span, middle + span, level, 0.4 if name == "VDDA" else 0.3)
            d.via("m1", "m2", middle + CONTROL[name], level)

        # control and supply lines from the strip, in metal 1 under the dummies of the centre column
        for name, offset in CONTROL.items():
            top = max(level for bus, level in buses if bus == name)
            bottom = self.p_rail if name == "VDDA" else self.strip_bottom + 0.2
            d.vline("m1", middle + offset, bottom, top, 0.17 if abs(offset) < 4 else 0.26)
            if name == "VDDA":
                d.via("m1", "m2", middle + offset, bottom)
            else:
                d.label(name, "m1", middle + offset, self.strip_bottom + 0.4)
        d.via("m1", "m2", middle + CONTROL["VCM"], self.vcm_track)

        # VSSA walls in metal 4 between the hub and the C_R units beside it: the left one on the bottom
        # plate contact of the units on the left, the right one joined to it across the top
        top = y(PITCH_Y * 4 - 0.25)
        d.rect("m4", self.hub_left - 0.1, y(0.5), self.hub_left + 0.25, top + 0.15)
        d.rect("m4", self.hub_right - 0.45, y(0.5), self.hub_right - 0.15, top + 0.15)
        d.hline("m4", self.hub_left - 0.1, self.hub_right - 0.15, top)

        # X lines from the pins up the centre column to the connect gates
        connect_level = y(TIERS["connect"] + reach["nsw24"] + 0.35)
        for k, x in self.x_line.items():
            d.vline("m4", x, self.strip_bottom + 0.2, connect_level)
            d.label(f"X{k}", "m4", x, self.strip_bottom + 0.4)

        # every C_R spine and every CRN riser spans all the exits
        for cr in HUB_ORDER:
            d.vline("m3", self.spine[cr], y(SPINE_SPAN[0]), y(SPINE_SPAN[1]))
            d.vline("m3", self.riser_x[cr], y(RISER_SPAN[0]), y(RISER_SPAN[1]))

        # exits: metal 4 from the spine, metal 5 from inside the wall straight to the unit
        for cr, side, height in EXITS:
            level = y(height)
            pad = middle + side * PAD
            d.via("m3", "m4", self.spine[cr], level)
            d.hline("m4", self.spine[cr], pad, level, 0.5)
            d.via("m4", "m5", pad, level)
            column = CENTRE + side
            d.hline("m5", pad, beside(column, -side), level, 1.6)
            self.plate_via(column, -side, level)
        self.fan_out()

    def fan_out(self):
        """Switched units: the inner risers leave the top of the hub, the outer ones its bottom."""
        d = self.draw
        bottom, top = (self.hub_base + end for end in RISER_SPAN)
        high, low = unit_y(1) - 7.0, unit_y(ROWS - 2) + 7.0
        for cr, column, end, level in (("A", CENTRE - 1, top, high), ("B", CENTRE + 1, top, high),
                                       ("C", CENTRE - 1, bottom, low), ("D", CENTRE + 1, bottom, low)):
            x = self.riser_x[cr]
            side = 1 if column < CENTRE else -1
            d.via("m3", "m5", x, end)
            d.path("m5", [(x, end), (x, level), (beside(column, side), level)], 1.6)
            self.plate_via(column, side, level)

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
