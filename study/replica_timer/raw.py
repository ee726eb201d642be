"""Reader for ngspice binary raw files."""
import numpy as np


def read(path):
    data = open(path, "rb").read()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:head_end].decode("latin-1").splitlines()
    nvars = npoints = 0
    names = []
    i = 0
    while i < len(head):
        line = head[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(nvars):
                names.append(head[i + 1 + j].split()[1])
            i += nvars
        i += 1
    values = np.frombuffer(data[head_end:head_end + 8 * nvars * npoints], dtype=np.float64).reshape(npoints, nvars)
    return {name: values[:, k] for k, name in enumerate(names)}
