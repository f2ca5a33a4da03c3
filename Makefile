CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FRAMES := frame_fast_30 frame_fast_9 frame_lp_9 frame_fast_9_200mv

.PHONY: check test signoff typical frames

check: test signoff

test:
	tclsh tests/run.tcl

frames:
	tclsh benches/gen_frames.tcl build/frames

signoff: frames
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

typical: frames
	@for bench in $(FRAMES); do signoff sim signoff/haste_slicer.toml $$bench --corner typical || exit 1; done
