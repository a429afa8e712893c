# Two planted-fault layout builds removed each other's PCell file

In the clean-clone CI run of commit ee0e2a0 the planted faults r1_narrow_inverters and r1_leg_order both failed to build: each copy runs `make layout`, and the two ran at the same time. The kit's KLayout PCell library, as it loads, writes a preprocessed module under a fixed name in the temporary folder (bondpad_code_pre.py, from tempfile.gettempdir()), imports it and removes it, so one build removed the file that the other was about to import (FileNotFoundError in sg13g2_pycell_lib, line 244 of its `__init__.py`). Earlier runs built the same faults, so the failure depends on timing alone.

Fix: mk/layout.mk runs KLayout with TMPDIR set to build/klayout/tmp of its own checkout, so each copy's build writes that file in its own folder. Run after the change: three copies of the tree each ran `make layout` side by side three times, all nine builds exited 0. The clean-clone CI run of commit fcb86aa (empty HOME, 8 cores) built all seven planted faults of the monitor and caught them, and exited with 0.
