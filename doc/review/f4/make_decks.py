"""Writes the F4 decks: intrinsic gain of the input pair at 125 C with the resistor 15 % low."""

from pathlib import Path

# 2.55 uA at tt, times T/R(T) at 125 C in silicon, over the resistor 15 % low
CURRENT = 2.55e-6 * 1.6922 / 0.85
SIZES = ((3, 4), (6, 8))


def main():
    for corner in ("ss", "tt"):
        lines = [f"* f4 input pair intrinsic gain, {corner} 125 C, Id 1.69 / 0.85 x 2.55 uA",
                 "* written by make_decks.py in this folder",
                 f".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice {corner}", ".temp 125",
                 "vd d 0 1.5", "vg g 0 1.5"]
        for w, l in SIZES:
            lines += [f"X{w}_{l} d g s{w}_{l} 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}",
                      f"I{w}_{l} s{w}_{l} 0 {CURRENT:.4g}"]
        probes = [f"@m.x{w}_{l}.msky130_fd_pr__nfet_g5v0d10v5" for w, l in SIZES]
        lines += [".control", "save all " + " ".join(f"{probe}[{name}]" for probe in probes for name in ("gm", "gds")), "op"]
        for (w, l), probe in zip(SIZES, probes):
            lines.append(f"echo f4_{corner}_125_rlow W/L={w}/{l} vs=$&v(s{w}_{l}) gm=$&{probe}[gm] gds=$&{probe}[gds]")
        lines += ["quit", ".endc", ".end"]
        Path(__file__).with_name(f"pair_gain_{corner}_125_rlow.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
