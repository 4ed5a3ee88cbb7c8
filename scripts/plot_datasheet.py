import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
from columns import load_columns  # noqa: E402
from snm import load_sweep, read_snm  # noqa: E402

runs = sys.argv[1] if len(sys.argv) > 1 else "build/datasheet"
out = sys.argv[2] if len(sys.argv) > 2 else "doc"

size = (6.4, 3.6)
dpi = 80


def save(figure, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    print(f"wrote {path}")


# read at tt on the extracted column, the cycle that reads word 10 after word 5
read = os.path.join(runs, "read", "spec", "read", "tt", "read_waves.txt")
names = ["v(clk)", "v(xdut.wl10)", "v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)", "v(xdut.sae)", "v(q0)"]
labels = ["CLK", "WL10", "BL", "BLB", "SAE", "Q0"]
waves = load_columns(read, ["time"] + names)
time = waves["time"] * 1e9
window = (time > 39.5) & (time < 43.0)
figure, axis = plt.subplots(figsize=size)
for name, label in zip(names, labels):
    axis.plot(time[window], waves[name][window], label=label, linewidth=1.2)
axis.set_xlabel("time (ns)")
axis.set_ylabel("voltage (V)")
axis.set_title("Read of word 10 at tt, extracted column")
axis.legend(loc="center right", fontsize=8, ncol=2)
axis.grid(alpha=0.3)
save(figure, "datasheet_read.png")

# butterfly curve at tt with its noise margin
snm = os.path.join(runs, "snm", "spec", "snm", "tt")
# the nominal cell, without mismatch
q_of_qb = load_sweep(os.path.join(snm, "snm_qb_forced.txt"), "v(xdut.qb)", "v(xdut.q)")
qb_of_q = load_sweep(os.path.join(snm, "snm_q_forced.txt"), "v(xdut.q)", "v(xdut.qb)")
margin = read_snm(q_of_qb, qb_of_q)
figure, axis = plt.subplots(figsize=(4.0, 4.0))
axis.plot(qb_of_q[:, 0], qb_of_q[:, 1], label="QB against Q")
axis.plot(q_of_qb[:, 1], q_of_qb[:, 0], label="Q against QB")
axis.set_xlabel("Q (V)")
axis.set_ylabel("QB (V)")
axis.set_title(f"Read butterfly at tt, SNM {margin:.0f} mV")
axis.set_aspect("equal")
axis.legend(fontsize=8)
axis.grid(alpha=0.3)
save(figure, "datasheet_butterfly.png")

# offset histogram, from the fixed-seed samples of every corner
samples_root = os.path.join(runs, "sense_offset", "spec", "sense_offset")
offsets = {}
for folder in sorted(os.listdir(samples_root)):
    corner, _, sample = folder.partition("_sample_")
    if not sample:
        continue
    with open(os.path.join(samples_root, folder, "run.log")) as handle:
        found = re.findall(r"^offset_mv = (\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} offset lines in run.log")
    offsets.setdefault(corner, []).append(float(found[0]))
if not offsets:
    raise SystemExit(f"{samples_root}: no samples")
figure, axis = plt.subplots(figsize=size)
bins = np.linspace(-25, 25, 26)
for corner in sorted(offsets):
    samples = np.array(offsets[corner])
    axis.hist(samples, bins=bins, histtype="step", linewidth=1.2,
              label=f"{corner}: sigma {samples.std(ddof=1):.2f} mV, {len(samples)} samples")
axis.set_xlabel("input offset (mV)")
axis.set_ylabel("samples")
axis.set_title("Sense amplifier offset, untrimmed")
axis.legend(fontsize=8)
axis.grid(alpha=0.3)
save(figure, "datasheet_offset.png")
