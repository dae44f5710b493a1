# Bias block layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mdac  # noqa: E402
from mdac import (GAP, LI, LICON, MCON, MET1, MET3, MET4, MIM_GAP, NPC, POLY, POLYRES, PSDM, RPM,  # noqa: E402
                  Canvas, inverter, mim_plate, mim_row, mos, mos_fingers, mos_pair, pin_spans,
                  place_bridges, route, snap, via1_pin)

PORTS = "pd ib1 ib2 vcmi vdd vss".split()


def draw(layer, x0, y0, x1, y1):
    mdac.canvas.rect(layer, x0, y0, x1, y1)


# Resistor

def resistor(x, w, length, a, b):
    """Draw one vertical res_high_po body of width w between terminals a (bottom) and b, with one contact
    slot every 0.5 um of width."""
    x0 = x + 0.5
    y0 = 1.6
    head = 2.16
    y1 = y0 + head + length - 0.16 + head
    draw(POLY, x0, y0, x0 + w, y1)
    draw(POLYRES, x0, y0 + head - 0.08, x0 + w, y1 - head + 0.08)
    draw(RPM, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y1 + 0.2)
    draw(PSDM, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y1 + 0.2)
    draw(NPC, x0 - 0.1, y0 - 0.1, x0 + w + 0.1, y1 + 0.1)
    slots = max(1, int(round(w / 0.5)) - 1)
    for ya, net, reach in ((y0, a, 0.9), (y1 - head, b, 1.5)):
        for k in range(slots):
            xc = x0 + w * (k + 1) / (slots + 1)
            draw(LICON, xc - 0.095, ya + 0.08, xc + 0.095, ya + head - 0.08)
        draw(LI, x0 + 0.2, ya, x0 + w - 0.2, ya + head)
        for k in range(5):
            mdac.canvas.square(MCON, x0 + w / 2, ya + 0.32 + k * 0.38, 0.17)
        draw(MET1, x0 + 0.2, ya + 0.1, x0 + w - 0.2, ya + head - 0.1)
        ym = ya + head / 2
        draw(MET1, x0 + 0.2, ym, x0 + w + reach, ym + 0.32)
        via1_pin(x0 + w + reach - 0.15, ym + 0.16, net)
    return x0 + w + 2.0


# Devices

def power_down(x):
    """PD inverter and the switches that hold every node off."""
    x = inverter(x, "run", "pd", wn=0.5, wp=1)  # xrunn, xrunp
    x = mos(x, "pfet_01v8", w=0.42, l=0.15, nf=1, d="pgate", g="run", s="vdd", b="vdd") + GAP  # xoffpgate
    for drain in ("ngate", "sense", "level", "vcmi"):
        x = mos(x, "nfet_01v8", w=0.42, l=0.15, nf=1, d=drain, g="pd", s="vss", b="vss") + GAP  # xoff*
    return x


def start_up(x):
    """Enable, sense and kick devices; the long pull-ups stand in the other row."""
    x = mos(x, "pfet_01v8", w=0.42, l=0.5, nf=1, d="pullup1", g="pd", s="vdd", b="vdd") + GAP  # xsuenable
    x = mos(x, "nfet_01v8", w=1, l=1, nf=1, d="sense", g="ngate", s="vss", b="vss") + GAP  # xsense
    return mos(x, "nfet_01v8", w=1, l=0.5, nf=1, d="pgate", g="sense", s="ngate", b="vss") + GAP  # xkick


def core(x):
    """PMOS mirror and diode interdigitated, the level source beside them, then the four wide NMOS units
    two on each side of the diode so that the group and the diode share a centroid."""
    x = mos_pair(x, "pfet_01v8_lvt", w=10, l=2, nf=4, d_a="ngate", d_b="pgate", g_a="pgate", g_b="pgate",
                 s="vdd", b="vdd") + GAP  # xpmirror, xpdiode
    x = mos(x, "pfet_01v8_lvt", w=5, l=2, nf=1, d="level", g="pgate", s="vdd", b="vdd") + GAP  # xplevel
    for unit in ("wide", "wide", "diode", "wide", "wide"):
        if unit == "diode":
            x = mos(x, "nfet_01v8", w=8, l=2, nf=1, d="ngate", g="ngate", s="vss", b="vss") + GAP  # xndiode
        else:
            x = mos(x, "nfet_01v8", w=8, l=2, nf=1, d="pgate", g="ngate", s="source", b="vss") + GAP  # xnwide*
    return x


def outputs(x):
    """Output mirrors side by side with the vcmi sinks, then the follower and its level diode."""
    x = mos_fingers(x, "nfet_01v8", 8, 2, ["A", "A", "B", "B"], {"A": "ib1", "B": "ib2"},
                    {"A": "ngate", "B": "ngate"}, "vss", "vss") + GAP  # xout1a, xout1b, xout2a, xout2b
    x = mos(x, "nfet_01v8", w=16, l=2, nf=2, d="vcmi", g="ngate", s="vss", b="vss") + GAP  # xnsink1, xnsink2
    x = mos(x, "nfet_01v8", w=10, l=0.5, nf=2, d="vdd", g="level", s="vcmi", b="vss") + GAP  # xnfollow
    return mos(x, "nfet_01v8", w=2.5, l=0.5, nf=1, d="diode", g="diode", s="vss", b="vss") + GAP  # xnlevel


def pull_ups(x):
    x = mos(x, "pfet_01v8", w=0.55, l=20, nf=1, d="pullup2", g="ngate", s="pullup1", b="vdd") + GAP  # xpullup1
    return mos(x, "pfet_01v8", w=0.55, l=20, nf=1, d="sense", g="ngate", s="pullup2", b="vdd") + GAP  # xpullup2


def passives(x):
    """Degeneration resistor, the level string and the two vcmi MIM units."""
    x = resistor(x, 2, 42, "source", "vss") + GAP  # xrdegen
    for a, b in (("level", "rlevel1"), ("rlevel1", "rlevel2"), ("rlevel2", "rlevel3"), ("rlevel3", "diode")):
        x = resistor(x, 1, 50, a, b) + GAP  # xrlevel*
    return mim_stack(x, 24, "vcmi", "vss") + GAP  # xcvcmi1, xcvcmi2


def mim_stack(x, size, top, bottom):
    """Draw two MIM units one above the other on one bottom plate, their top plates joined on met4, so that
    the pair stands as tall as the resistors."""
    end = mim_row(x, [(top, bottom)], size)
    cx = x + 0.6
    lower = 3.0
    upper = lower + size + MIM_GAP
    mim_plate(cx, upper, size)
    draw(MET3, cx - 0.14, lower + size, cx + size + 0.14, upper)
    draw(MET4, cx + size / 2 - 1.0, lower + size - 0.1, cx + size / 2 + 1.0, upper + 0.1)
    return end


# Floorplan

def draw_device_row():
    x = start_up(0.0)
    x = core(x)
    return outputs(x)


def draw_passive_row():
    x = power_down(0.0)
    x = pull_ups(x)
    return passives(x)


def build():
    # draw both rows in their own frames, devices above y = 0
    # The helpers of mdac.py draw into that module's canvas, so each row sets it there.
    upper_canvas = mdac.canvas = Canvas("device_row")
    upper_width = draw_device_row()
    lower_canvas = mdac.canvas = Canvas("passive_row")
    lower_width = draw_passive_row()
    dx = snap((lower_width - upper_width) / 2)
    print("bias: device row %.1f um, passive row %.1f um, %d pins" % (
        upper_width, lower_width, len(upper_canvas.pins) + len(lower_canvas.pins)))

    # place one bridge between the channels for each shared net, six for each supply
    upper_pins = [(snap(x + dx), n) for x, n in upper_canvas.pins]
    lower_pins = list(lower_canvas.pins)
    bridges = place_bridges(pin_spans(upper_pins), pin_spans(lower_pins), upper_pins, lower_pins,
                            lower_width / 2)
    upper_labels = [n for n in PORTS if n in pin_spans(upper_pins)]
    lower_labels = [n for n in PORTS if n not in upper_labels]

    # route each row into its own channel
    mdac.canvas = upper_canvas
    upper_tracks, upper_bottom = route(upper_canvas.pins,
                                       [(snap(b - dx), n) for n, bs in bridges.items() for b in bs], upper_labels)
    mdac.canvas = lower_canvas
    lower_tracks, lower_bottom = route(lower_canvas.pins, [(b, n) for n, bs in bridges.items() for b in bs],
                                       lower_labels)

    # mirror the passive row under the device row
    top = mdac.fold("bias", upper_canvas.cell, lower_canvas.cell, dx, bridges, (upper_tracks, upper_bottom),
                    (lower_tracks, lower_bottom))
    mdac.write(top)


if __name__ == "__main__":
    sys.exit(build())
