# case 4 interpolation check from case4_cgg_vs_l.log
import math, re

values = {}
lengths = {1: 1.0, 2: 2.0, 3: 5.0, 4: 10.0, 5: math.sqrt(2), 6: math.sqrt(10), 7: math.sqrt(50)}
for line in open("case4_cgg_vs_l.log"):
    match = re.match(r"AC k=(\d) cac=(\S+)", line)
    if match:
        values[lengths[int(match.group(1))]] = float(match.group(2)) * 1e15

for length in sorted(values):
    print(f"L={length:8.4f} um  C={values[length]:9.4f} fF")

pairs = [(1.0, 2.0), (2.0, 5.0), (5.0, 10.0)]
print("\nmid L    direct   method        interp    err fF   err %   limit fF  pass")
for low, high in pairs:
    mid = math.sqrt(low * high)
    direct = values[mid]
    c0, c1 = values[low], values[high]
    fraction_log = (math.log(mid) - math.log(low)) / (math.log(high) - math.log(low))
    fraction_lin = (mid - low) / (high - low)
    estimates = {
        "C vs log L": c0 + fraction_log * (c1 - c0),
        "C vs L": c0 + fraction_lin * (c1 - c0),
        "log C vs log L": math.exp(math.log(c0) + fraction_log * (math.log(c1) - math.log(c0))),
    }
    limit = max(0.03 * direct, 0.05)
    for name, estimate in estimates.items():
        error = estimate - direct
        print(f"{mid:7.4f} {direct:8.4f}  {name:14s} {estimate:8.4f} {error:8.4f} {100*error/direct:7.3f} {limit:8.4f}  {'yes' if abs(error) <= limit else 'no'}")
