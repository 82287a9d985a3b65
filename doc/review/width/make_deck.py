"""Writes width_tt.sp: the device cells at tt with the finger width as drawn, doubled and halved."""

from pathlib import Path

CELLS = [("nmos_min", "nfet", 0.42, 0.5), ("nmos_large", "nfet", 5.0, 4.0),
         ("pmos_min", "pfet", 0.42, 0.5), ("pmos_large", "pfet", 5.0, 4.0)]


def main():
    lines = ["* device cells at tt with the finger width as drawn, doubled and halved",
             "* written by make_deck.py in this folder",
             ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27",
             "vsup vdd 0 3.3", "vdrain d 0 1.65"]
    measures, echoes = [], []
    for name, kind, w, l in CELLS:
        model = f"sky130_fd_pr__{kind}_g5v0d10v5"
        rail = "0" if kind == "nfet" else "vdd"

        # gate from one finger of the cell's own size at 1.4 uA per square
        iref = 1.4e-6 * w / l
        source = f"vdd g_{name}" if kind == "nfet" else f"g_{name} 0"
        lines += [f"iref_{name} {source} {iref:.6g}", f"xref_{name} g_{name} g_{name} {rail} {rail} {model} w={w} l={l}"]

        # a halved minimum width has no model
        widths = [("drawn", w), ("doubled", 2 * w)] + ([] if w / 2 < 0.42 else [("halved", w / 2)])
        for label, width in widths:
            for fingers in (1, 4):
                case = f"{name}_{label}_f{fingers}"
                lines.append(f"v_{case} d d_{case} 0")
                for index in range(fingers):
                    lines.append(f"x_{case}_{index} d_{case} g_{name} {rail} {rail} {model} w={width:g} l={l}")
                measures.append(f"let id_{case} = abs(i(v_{case}))*1e6")
                echoes.append(f"echo {name}_f{fingers} {label} W={width:g} id_ua=$&id_{case}")
    lines += [".control", "op"] + measures + echoes + ["quit", ".endc", ".end"]
    Path(__file__).with_name("width_tt.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
