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


def write_supply_tables(folder, mos, resistors, others=()):
    """The .model lines and altshow tables of the supply split, added to a case of write_device_tables.

    mos rows are (instance path, polarity, {id, ibd, ibs, vds}) of devices already in the listing,
    resistors are (name, node, node, current), and others are listing lines with nothing shown.
    """
    listing = (folder / "listing.txt").read_text().splitlines()
    shown_mos, shown_resistors = [], []
    for path, polarity, values in mos:
        listing.append(f"  2378 : .model {path}:nlowvt_model.2 {polarity} level=54 version=4.5")
        shown_mos.append(f"m.{path}.msky130_fd_pr__nfet_01v8_lvt:")
        shown_mos.append(f"    model              = {path}:nlowvt_model.2")
        shown_mos += [f"{key:>11} {value:>21.10g}" for key, value in values.items()]
    for name, first, second, current in resistors:
        listing.append(f"  3857 : {name} {first} {second} r= 1e6")
        shown_resistors += [f"{name}:", "    model              = R", f"{'i':>11} {current:>21.10g}"]
    listing += list(others)
    (folder / "listing.txt").write_text("\n".join(listing) + "\n")
    (folder / "supply_m.txt").write_text("\n".join(shown_mos) + "\n")
    (folder / "supply_r.txt").write_text("\n".join(shown_resistors) + "\n")
