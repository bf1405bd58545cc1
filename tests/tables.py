"""Records in the form that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""


def write_table(path, table, names=None):
    names = names or list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path
