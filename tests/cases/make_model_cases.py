# this script generated the model parameter files in this folder (python3 tests/cases/make_model_cases.py)
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
CONTROLS = (0.1, 0.6, 0.85, 1.1)
SLICES = (-0.3, 0.9, -2.0, 3.0, -3.0, 2.0, -0.9, 0.3)


def rise(code):
    return [60 + 10 * code, 60 + 10 * code, 70 + 10 * code, 80 + 10 * code]


def lines():
    text = ["# written by tests/cases/make_model_cases.py: known parameters for model/revel_tb.sv", "corner known", "supply_v 1.2",
            "control_v " + " ".join(f"{value:g}" for value in CONTROLS), "clock_rx_ps 60"]
    for code in range(8):
        text.append(f"first_ps {code} " + " ".join(f"{50 + 10 * code:g}" for _ in CONTROLS))
        text.append(f"rise_ps {code} " + " ".join(f"{value:g}" for value in rise(code)))
        text.append(f"fall_ps {code} " + " ".join(f"{value + 4:g}" for value in rise(code)))
        text.append(f"buffer_ps {code} " + " ".join("50" for _ in range(9)))
        text.append(f"slice_scale {code} " + " ".join("1" for _ in SLICES))
    text += ["supply_delay_per_v -0.5", "stack_delay_ps 5", "stack_edge_ps 20"]
    for drive in range(4):
        text.append(f"slice_ma {drive} " + " ".join(f"{value * (1 + 0.25 * drive):g}" for value in SLICES))
    text.append("supply_current_per_v 1.0")
    return text


def write(name, text):
    (FOLDER / name).write_text("\n".join(text) + "\n")


def main():
    known = lines()
    write("model_params.txt", known)

    # rise delay of code 3 off by 30 ps at mid control
    write("model_params_wrong.txt", [line.replace("rise_ps 3 90 90", "rise_ps 3 90 60") for line in known])
    write("model_params_missing.txt", [line for line in known if not line.startswith("stack_edge_ps")])
    write("model_params_unknown.txt", known + ["stack_width_ps 20"])
    write("model_params_malformed.txt", [line.replace("buffer_ps 5 50 50", "buffer_ps 5 50 fifty") for line in known])


if __name__ == "__main__":
    main()
