# ----------------------------------------------------------------------------
# printed.py  run a measurement on a table, read its figures
# ----------------------------------------------------------------------------
import numpy as np


def printed_figures(module, file_name, table, args, monkeypatch, capsys, folder):
    """Write table as the deck's wrdata file, run module.main and parse "name = value"."""
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / file_name, rows, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    module.main(args)
    figures = {}
    for text in capsys.readouterr().out.splitlines():
        if " = " in text:
            name, value = text.split(" = ")
            figures[name] = float(value)
    return figures
