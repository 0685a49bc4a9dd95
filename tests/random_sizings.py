"""Legal sizings drawn at random, for runs of the layout outside CI; a score, never a gate."""
import argparse
import dataclasses
import math
import random
from pathlib import Path

from mamlog import design

ROOT = Path(__file__).resolve().parents[1]


def log_uniform(rng, low, high):
    return math.exp(rng.uniform(math.log(low), math.log(high)))


def on_grid(value, step=0.005):
    return round(round(value / step) * step, 6)


def drawn(rng, make):
    """Draw until the record accepts the values; every refusal is a bound of the kit."""
    while True:
        try:
            return make()
        except design.DesignError:
            pass


def cmim(rng):
    return drawn(rng, lambda: design.CapCmim(on_grid(log_uniform(rng, 2.4, 100.0)), on_grid(log_uniform(rng, 2.4, 100.0))))


def rppd(rng):
    return design.Rppd(on_grid(log_uniform(rng, 0.5, 10.0)), on_grid(log_uniform(rng, 0.5, 500.0)))


def mos(rng, record, least_length):
    """An RF MOS of instances that divide its fingers. A column of its instances is held under
    1 mm, so that a sizing's DRC runs in minutes."""
    least_finger, most_finger = record.finger_width_range

    def make():
        while True:
            instances = round(log_uniform(rng, 1, 100))
            each = round(log_uniform(rng, 1, record.most_fingers))
            length = on_grid(log_uniform(rng, least_length, 10.0))
            if instances * (each * (length + 0.38) + 3.2) <= 1000.0:
                break
        finger = on_grid(log_uniform(rng, least_finger, most_finger), 0.01)
        return record(round(instances * each * finger, 6), length, instances * each, instances)
    return drawn(rng, make)


def spiral(rng, record):
    def make():
        turns = rng.choice([count for count in range(1, 7) if record is design.Inductor2 or count % 2 == 0])
        width = on_grid(log_uniform(rng, 2.0, 29.99), 0.01)
        spacing = on_grid(log_uniform(rng, 2.1, 10.0), 0.01)
        least = math.ceil(design.min_spiral_diameter(width, spacing, turns) * 100 - 1e-6) / 100
        return record(width, spacing, on_grid(least + log_uniform(rng, 0.01, 200.0), 0.01), turns)
    return drawn(rng, make)


def sizing(rng, base):
    gm = design.GmCell(design.Npn13G2(rng.randint(1, 10)), cmim(rng), spiral(rng, design.Inductor2), rppd(rng))
    core = design.CoreCell(
        switch=mos(rng, design.RfLvNmos, 0.13),
        cross=mos(rng, design.RfHvNmos, 0.45),
        tank=spiral(rng, design.Inductor3),
        c_fixed=cmim(rng) if rng.random() < 0.5 else None,
        varactor=mos(rng, design.RfHvVaractor, 0.45),
        c_tune=cmim(rng),
        r_tune=rppd(rng),
        c_lo=cmim(rng),
        r_lo=rppd(rng),
        r_load=rppd(rng),
        c_if=cmim(rng),
    )
    return dataclasses.replace(base, lmv_gm=gm, lmv_core=core)


def main():
    parser = argparse.ArgumentParser(description="Write COUNT random legal sizings of the tile into FOLDER.")
    parser.add_argument("count", type=int)
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int, default=11)
    arguments = parser.parse_args()
    rng = random.Random(arguments.seed)
    base = design.load(ROOT / "designs" / "lmv.toml")
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(arguments.count):
        header = f"# Random sizing {index} of seed {arguments.seed}, written by tests/random_sizings.py."
        design.dump(sizing(rng, base), folder / f"r{index:03d}.toml", header=header)


if __name__ == "__main__":
    main()
