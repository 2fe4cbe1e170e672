# Review table

Each finding of the design review of the first plan ("Design review of the architecture (first plan)") and each case
of the second review of the plan, with the run or test that shows it handled, its result, and the run that made
the result. All circuit figures come from the schematic (transistor-level SPICE of the blocks, kit models, estimated
wire loads); nothing is drawn yet. "CI run" means `signoff run signoff/ductrim_ldo.toml` as `.ci/run` calls it;
"signoff sim" means one bench at one corner, run while designing.

## First review (R1-R9)

| id | finding | run or test | result | run that made it |
|---|---|---|---|---|
REVIEW_ROWS

## Second review of the plan (cases 1 and 2)

| case | what held for the plan | fix | run or test | result | run that made it |
|---|---|---|---|---|---|
CASE_ROWS

## Not run yet
- The recorded runs outside CI that belong to closing the corners: VIN dip below the UVLO after CAL_DONE, EN
  toggled mid-calibration (the logic bench covers both on the logic alone), phase margin at the inrush current,
  each block's shortest bench at the crossings (slow_cold; fast_hot at VIN 2.5 V; passives against transistors),
  offsets with 30 seeds at slow_cold and fast_hot as recorded runs (CI runs 30 seeds at every corner for
  offset_trimmed).
- Everything on an extracted layout: the core is not drawn yet.
