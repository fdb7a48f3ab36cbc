"""Writes the photon triggers of the channel, linearity and power benches (benches/*_photons.spice)."""

import math
from pathlib import Path

CLK_NS = 6.25
# Frame periods set by frame_period in each deck. The channel bench converts in 160-edge frames, which still end
# after edge 138 and keep CLK and STOP in the same phase at every frame start (1000 ns is ten STOP periods).
FRAME_NS = {"channel": 1000.0, "linearity": 2000.0, "power": 2000.0, "agreement": 1000.0}
# Edge 0 of frame 0: the CLK edge that samples the first FRAME pulse of benches/channel_setup.spice.
FIRST_EDGE_NS = 51.05
STOP_FIRST_FALL_NS = 2.75
STOP_NS = 20.0
# From PHOTON's rise to EVENT's 50 % crossing in the SPAD model at typical.
SPAD_DELAY_NS = 0.215
PHOTON_WIDTH_NS = 0.5
LSB_NS = 20.0 / 128
LINEARITY_DELAYS_NS = [(6.5 + 18 * k) * LSB_NS for k in range(7)]


def edge_ns(frame, edge, frame_ns):
    return FIRST_EDGE_NS + frame * frame_ns + edge * CLK_NS


def photon_ns(frame, edge, delay_ns, frame_ns):
    """PHOTON time whose EVENT comes after the given edge, delay_ns before a falling STOP."""
    earliest = edge_ns(frame, edge, frame_ns) + 1.0 + delay_ns
    fall = STOP_FIRST_FALL_NS + STOP_NS * math.ceil((earliest - STOP_FIRST_FALL_NS) / STOP_NS)
    return fall - delay_ns - SPAD_DELAY_NS


def pwl(times_ns):
    points = ["0 0"]
    for start in times_ns:
        points += [f"{start:.4f}n 0", f"{start + 0.05:.4f}n {{vdd}}", f"{start + PHOTON_WIDTH_NS:.4f}n {{vdd}}",
                   f"{start + PHOTON_WIDTH_NS + 0.05:.4f}n 0"]
    lines, line = [], "vphoton photon 0 pwl("
    for point in points:
        if len(line) + len(point) > 100:
            lines.append(line)
            line = "+"
        line += " " + point if line != "vphoton photon 0 pwl(" else point
    return "\n".join(lines + [line + ")"])


def channel():
    """Frames 0 to 3: 18 and 2 ns on stage 1, 2 and 18 ns on stage 2, so a 2 ns conversion follows an
    18 ns one of the other stage. Frame 4 has no photon."""
    frame_ns = FRAME_NS["channel"]
    return [photon_ns(frame, 40, delay, frame_ns) for frame, delay in enumerate([18.0, 2.0, 2.0, 18.0])]


def linearity():
    """Seven delays on each stage, stage 1 in the even frames. The longest delay sits at edge 1, so its
    charge is held for the longest time before conversion."""
    frame_ns, times = FRAME_NS["linearity"], []
    for frame in range(14):
        index = frame // 2
        edge = 1 if index == 6 else 20 + 40 * index
        times.append(photon_ns(frame, edge, LINEARITY_DELAYS_NS[index], frame_ns))
    return times


# The model bench's channel run is split in three decks that run side by side. Each part holds whole pairs of
# frames (stage 1, then stage 2, at one delay), and the pair at edge 1 comes last in its part, so no photon falls
# in the power-up transient at the start of a deck.
AGREEMENT_PARTS = [(0, 1), (2, 3), (4, 5, 6)]


def agreement(pairs=range(7)):
    """The linearity bench's delays in the channel bench's 160-edge frames, stage 1 in the even frames. Holds run
    from 275 ns to 1 us, so every level has settled, as in the model's fit, before its conversion."""
    frame_ns, times = FRAME_NS["agreement"], []
    for place, index in enumerate(pairs):
        edge = 1 if index == 6 else 20 + 20 * index
        for frame in (2 * place, 2 * place + 1):
            times.append(photon_ns(frame, edge, LINEARITY_DELAYS_NS[index], frame_ns))
    return times


def power():
    return [photon_ns(frame, 40, 10.0, FRAME_NS["power"]) for frame in range(3)]


def main():
    folder = Path(__file__).parent
    benches = [("channel", channel()), ("linearity", linearity()), ("power", power())]
    benches += [(f"agreement_{part + 1}", agreement(pairs)) for part, pairs in enumerate(AGREEMENT_PARTS)]
    for name, times in benches:
        text = f"* Photon triggers of the {name} bench, written by benches/stimulus.py\n{pwl(times)}\n"
        (folder / f"{name}_photons.spice").write_text(text)


if __name__ == "__main__":
    main()
