def write_table(path, columns):
    """Write columns as an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
