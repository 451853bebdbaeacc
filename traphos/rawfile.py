import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return a dict of vector name (lower case) to numpy array."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not supported")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variable names for {count} variables")

    payload = blob[marker + len(b"Binary:\n"):]
    if len(payload) != 8 * count * points:
        raise RawFileError(f"{path}: {len(payload)} bytes of data where {8 * count * points} were expected")
    data = np.frombuffer(payload, dtype="<f8")
    table = data.reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def write_raw(path, vectors):
    """Write real vectors (the first is the scale) as an ngspice binary raw file."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    lines = [
        "Title: traphos",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())


def voltage(data, node):
    """Node voltage by node name, as ngspice may write it with or without v()."""
    node = node.lower()
    for name in (f"v({node})", node):
        if name in data:
            return data[name]
    raise RawFileError(f"no vector for node {node}")


def macro_waves(data):
    """Time, supply, clock, differential input and the QA and QB outputs of a macro run."""
    time = data["time"]
    vdd = float(np.median(voltage(data, "vdd")))
    clock = voltage(data, "clk")
    vin = voltage(data, "inp") - voltage(data, "inn")
    qa = [voltage(data, f"qa{i}") for i in range(16)]
    qb = [voltage(data, f"qb{i}") for i in range(16)]
    return time, vdd, clock, vin, qa, qb
