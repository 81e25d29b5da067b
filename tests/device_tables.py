def write_device_tables(folder, rows):
    """An ngspice listing and `show` table as the benches write them.

    Each row is (instance path, drain, gate, source, body, {parameter: value}).
    """
    listing = ["     1 : a hand-written device case"]
    names, models, values = [], [], {}
    for path, drain, gate, source, body, shown in rows:
        name = f"m.{path}.msky130_fd_pr__nfet_01v8_lvt"
        listing.append(f"  2274 : {name} {drain} {gate} {source} {body} {path}:nlowvt_model l= 4 w= 10")
        names.append(name[:21])
        models.append(f"{path}:nlowvt_model.2"[:21])
        for key, value in shown.items():
            values.setdefault(key, []).append(value)
    show = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
            "     device " + " ".join(f"{name:>21}" for name in names),
            "      model " + " ".join(f"{name:>21}" for name in models)]
    show += [f"{key:>11} " + " ".join(f"{value:>21.10g}" for value in column) for key, column in values.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "listing.txt").write_text("\n".join(listing) + "\n")
    (folder / "show.txt").write_text("\n".join(show) + "\n")
