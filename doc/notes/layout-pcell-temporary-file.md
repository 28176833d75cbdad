# PCell library racing in the temporary folder

## Seen

In a clean-clone run of `make test`, the build of the clamp fault (`make layout` in the fault's copy of the project) stopped in layout/crail_buffer.py with `AttributeError: 'NoneType' object has no attribute 'cell_index'`, after a traceback that said the kit's pnpMPA_code.py did not exist. The file was there, and the same build passes on its own. Two other fault builds, of signoff/crail.toml and signoff/core.toml, were drawing at the same time.

## Cause

When KLayout loads the kit's PCell library, it preprocesses some of the library's modules into a file of a fixed name in the temporary folder (`<module>_pre.py`), loads it and deletes it. A second KLayout process that starts at the same moment loads or deletes the same file, so one of them finds it gone and its library comes up without those PCells. The traceback prints the module's own path in place of the temporary one.

## Fix

The Makefile gives every KLayout run a temporary folder of its own (TMPDIR from mktemp -d), so runs side by side never share the file.
