# bh_core layout: two builds at once collide in the kit's temporary files

## What was found

A clean-clone run of .ci/run (`signoff run signoff/bursthold.toml` beside
`signoff run signoff/core.toml`) failed in the faults group: the build of the
boost_cap_too_small fault (`make cells layout` in a patched copy) stopped in
`layout/bh_core.py` while it loaded the kit's PCell library:

    File ".../sg13g2_pycell_lib/__init__.py", line 244, in __init__
        os.remove(modulePreProcPath)
    FileNotFoundError: [Errno 2] No such file or directory: '/tmp/via_stack_code_pre.py'

signoff builds the faults of both configurations at the same time, and each
build that draws the core loads the library. While it loads, the library
writes each preprocessed PCell module to a fixed name in the temporary folder
(`tempfile.gettempdir()`), imports it and deletes it. Two loads at once share
those names, so one deletes a file that the other then fails to delete. The
same run of the previous commit had caught all three faults; the collision
depends on timing.

## Fix

layout/bh_core.py, and tests/test_layout_rules.py which loads the same
library, set `tempfile.tempdir` to a fresh folder of their own before the
import and remove it at exit. Six builds of the core started together
(`$PYTHON_EXE layout/bh_core.py /tmp/par/gN.gds`, N = 1 to 6) all finished,
and their GDS compare equal, shape for shape (KLayout's LayoutDiff), with the
GDS of the failed clean-clone run.
