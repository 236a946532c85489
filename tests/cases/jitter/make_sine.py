#!/usr/bin/env python3
"""Generates sine_1ghz.dat: 0.5 V sin(2 pi 1 GHz t) at 1 ps steps over 2 ns, as wrdata writes it.
Its zero crossings have a slope of 2 pi x 1 GHz x 0.5 V = 3.1416 V/ns. Run in this folder."""
import math

with open("sine_1ghz.dat", "w") as out:
    out.write(" time             v\n")
    for k in range(2001):
        t = k * 1e-12
        out.write(f" {t:.9e}  {0.5 * math.sin(2 * math.pi * 1e9 * t):.9e}\n")
