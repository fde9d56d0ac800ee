"""Print the wiring capacitance on every ring and line stage output of the extracted core.

python3 layout/stage_caps.py [build/extracted/core.spice]
"""
import collections
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice"
total = collections.Counter()
with open(path) as netlist:
    for line in netlist:
        if line[:1].upper() == "C":
            _, a, b, value = line.split()[:4]
            total[a] += float(value)
            total[b] += float(value)

values = {}
print(f"{'stage':8} {'p fF':>6} {'n fF':>6}")
for chain, count in (("ring", 12), ("li", 6), ("lq", 6)):
    values[chain] = []
    for k in range(count):
        pair = [total[f"x{chain}_s{k}_{side}"] * 1e15 for side in "pn"]
        values[chain] += pair
        print(f"{chain}.{k:<5} {pair[0]:6.2f} {pair[1]:6.2f}")
for chain in ("li", "lq"):
    pair = [total[f"x{chain}_lim_{side}"] * 1e15 for side in "pn"]
    print(f"{chain}.lim  {pair[0]:6.2f} {pair[1]:6.2f}")
print()
for chain, name in (("ring", "ring"), ("li", "line I"), ("lq", "line Q")):
    chain_values = values[chain]
    print(f"{name:7} mean {sum(chain_values) / len(chain_values):.3f} fF, {min(chain_values):.2f} to {max(chain_values):.2f} fF")
every = sum(values.values(), [])
print(f"stage outputs: {min(every):.2f} to {max(every):.2f} fF, mean {sum(every) / len(every):.2f} fF")
