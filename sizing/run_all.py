"""Regenerate every table in sizing/tables: devices, cells, then the ring
(ring.py reads the unit PMOS width from tables/unit_cells.csv)."""
import time

import cells
import devices
import ring

if __name__ == "__main__":
    for step in (devices, cells, ring):
        t0 = time.time()
        step.main()
        print(f"{step.__name__}: {time.time() - t0:.0f} s")
