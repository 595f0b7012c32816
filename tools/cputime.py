"""CPU seconds of one run of each bench at one corner, through signoff sim."""
import resource
import subprocess
import sys

if len(sys.argv) < 3:
    sys.exit("usage: cputime.py CORNER BENCH [BENCH ...]")
corner, benches = sys.argv[1], sys.argv[2:]

print(f"| Bench | CPU seconds at {corner} |")
print("|---|---|")
for bench in benches:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["signoff", "sim", "signoff/lna.toml", bench, "--corner", corner,
                             "--samples", "0"], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.exit(f"{bench}: signoff sim exited with {result.returncode}\n{result.stdout}{result.stderr}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"| {bench} | {seconds:.1f} |")
