# ----------------------------------------------------------------------
# pairs.py
# Test slice with X and Y drains at known spacings.
# ----------------------------------------------------------------------
#
# Two X N+ to Y P+ pairs, one 1.00 um apart and the other 1.01 um. The
# left pair is diagonal and the right one is straight up and down. A P+
# drain of X and two taps on X and Y lie nearer than 1 um to the pairs,
# and one more X N+ drain lies 0.60 um above VSS.

NEAR     = 1.00
FAR      = 1.01
DIAGONAL = {NEAR: (0.60, 0.80), FAR: (0.20, 0.99)}    # (across, up) of each distance
SIDE     = 0.40
CHANNEL  = 0.13
SOURCE   = 0.30
ENDCAP   = 0.18
OVERHANG = 0.03
Y_BOTTOM = 4.50

WIDTH    = 16       # Metal2 tracks
LEFT_Y   = 1.50     # left edge of each Y drain
RIGHT_Y  = 5.00

TAP_X    = (0.80, 4.50, 1.20, 4.90)     # N+ in NWell on x, 0.30 um left of the left Y drain
TAP_Y    = (5.70, 2.70, 6.10, 3.10)     # P+ outside NWell on Y, 0.30 um right of the right X drain
X_PLUS   = (5.90, 4.50, 6.30, 4.90)     # 0.50 um right of the right Y drain
X_LOW    = (2.50, 0.60, 2.90, 1.00)


def drain(s, net, box, labels, gate, implant=False):
    """Contacted drain with its gate and source above or below."""
    x1, y1, x2, y2 = box
    if gate == "up":
        s.box("Activ", x1, y1, x2, y2 + CHANNEL + SOURCE)
        s.box("GatPoly", x1 - ENDCAP, y2, x2 + ENDCAP, y2 + CHANNEL)
    else:
        s.box("Activ", x1, y1 - CHANNEL - SOURCE, x2, y2)
        s.box("GatPoly", x1 - ENDCAP, y1 - CHANNEL, x2 + ENDCAP, y1)
    if implant:
        top = y2 + CHANNEL + SOURCE if gate == "up" else y2
        bottom = y1 if gate == "up" else y1 - CHANNEL - SOURCE
        s.box("pSD", x1 - OVERHANG, bottom - OVERHANG, x2 + OVERHANG, top + OVERHANG)
    contact(s, net, box, labels)


def tap(s, box, straps, implant=False):
    """Contacted tap, strapped on Metal1 to a drain."""
    s.box("Activ", *box)
    if implant:
        x1, y1, x2, y2 = box
        s.box("pSD", x1 - OVERHANG, y1 - OVERHANG, x2 + OVERHANG, y2 + OVERHANG)
    contact(s, None, box, ())
    for strap in straps:
        s.box("Metal1", *strap)


def contact(s, net, box, labels):
    x1, y1, x2, y2 = box
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    s.box("Cont", middle[0] - 0.08, middle[1] - 0.08, middle[0] + 0.08, middle[1] + 0.08)
    s.box("Metal1", *box)
    if net in labels:
        s.text("Metal1", net, *middle)


def square(left, bottom):
    return (left, bottom, left + SIDE, bottom + SIDE)


def draw(s, near="left", labels=("x", "Y")):
    """Both pairs, the nearer one on the named side."""
    s.box("NWell", 0, s.template["nwell"]["edge"], s.width, s.height)
    left, right = (NEAR, FAR) if near == "left" else (FAR, NEAR)

    # left pair, diagonal
    across, up = DIAGONAL[left]
    drain(s, "Y", square(LEFT_Y, Y_BOTTOM), labels, "up", implant=True)
    drain(s, "x", square(LEFT_Y - across - SIDE, Y_BOTTOM - up - SIDE), labels, "down")

    # right pair, one above the other
    drain(s, "Y", square(RIGHT_Y, Y_BOTTOM), labels, "up", implant=True)
    drain(s, "x", square(RIGHT_Y, Y_BOTTOM - right - SIDE), labels, "down")

    # nearer than either pair, and never the pair
    drain(s, "x", X_PLUS, labels, "up", implant=True)
    tap(s, TAP_X, [(0.80, 3.40, 1.20, 4.50)])
    tap(s, TAP_Y, [(5.50, 2.90, 5.80, 4.80), (5.30, 4.60, 5.80, 4.80)], implant=True)

    # near VSS, for the stack
    drain(s, "x", X_LOW, labels, "up")


def build(s):
    s.close(WIDTH * s.template.track)
    draw(s)

    # rails, which the stack's straps land on
    s.rails()
