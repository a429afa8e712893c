# A ring fault read nothing once the spread file was tied to the rings

The model bench refuses a spread file whose ring digests differ from those of the rings it simulates. In the clean-clone CI run of commit fb73838 the planted fault rppd_short, which shorts one R1 resistor in the layout, changed R1's extraction, so the model bench refused the committed spread file and exited with 2, and its row model_fine_error_typical read no value: "no item went from pass to fail", and the run failed. `make ring-spread` met the same refusal in its own runs without mismatch and stopped on signoff's exit status before writing the file.

Fix: only the three-sigma figure depends on the spread file, so a spread file of other rings now withholds that figure alone (its row then reads nothing and fails) and the bench's other figures stand; a missing or garbled file still stops the bench (benches/model.py, draw_lines, and its test). The rppd_short copy then read 102.1 mV fine against 30 mV (`signoff sim signoff/railmeter.toml model --corner tt --samples 0` on a patched copy), and the CI run of commit 891dfd2 caught all seven faults. `make ring-spread` reports signoff's status and lets the generator's sample count decide.
