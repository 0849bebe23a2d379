#!/usr/bin/env python3
"""Plot the model's transfer curve and INL"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_edges(path):
    edges = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("edges_lsb = "):
                try:
                    edges = [float(value) for value in line.split("=", 1)[1].split()]
                except ValueError:
                    raise SystemExit(f"{path}: garbled edges_lsb line")
    if edges is None:
        raise SystemExit(f"{path}: no edges_lsb line")
    if len(edges) != 63:
        raise SystemExit(f"{path}: {len(edges)} edges, expected 63")
    return edges


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_model.py MODEL_LOG TITLE PNG")
    edges = read_edges(sys.argv[1])
    print(f"plot_model: 63 edges from {sys.argv[1]}")

    # staircase from the edges: code k between edge k and edge k + 1
    inputs = [0.0]
    codes = [0]
    for code, edge in enumerate(edges, 1):
        inputs += [edge, edge]
        codes += [code - 1, code]
    inputs.append(64.0)
    codes.append(63)

    # INL against the straight line through the end edges
    step = (edges[-1] - edges[0]) / 62
    inl = [(edge - (edges[0] + step * index)) / step for index, edge in enumerate(edges)]

    figure, (transfer, linearity) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=100)
    transfer.plot(inputs, codes, linewidth=0.8, label="model")
    transfer.plot([0, 64], [0, 64], linewidth=0.5, color="gray", linestyle="--", label="code = x")
    transfer.set_xlabel("x = 64 (Cx - Cr)/C1")
    transfer.set_ylabel("code")
    transfer.legend(fontsize=8)
    transfer.grid(linewidth=0.3)
    linearity.plot(range(1, 64), inl, ".", markersize=3)
    linearity.set_xlabel("code edge")
    linearity.set_ylabel("INL (LSB)")
    linearity.grid(linewidth=0.3)
    figure.suptitle(sys.argv[2], fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    print(f"plot_model: wrote {sys.argv[3]}, worst INL {max(abs(value) for value in inl):.4f} LSB")


if __name__ == "__main__":
    main()
