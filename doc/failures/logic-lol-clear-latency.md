# Logic: LOL_COUNT cleared a cycle late

The first logic bench run (`python3 benches/logic.py --dir build/logic`, case loss_of_lock_and_relock)
read LOL_COUNT as 1 right after writing it, where 0 was expected. The write set a registered clear flag,
and the count was cleared only on the following edge, so a read in the cycle after the write still saw the
old count. The clear now acts on the write edge itself (`wr` with address 7 in the count's next-state
logic), and the case reads 0 in the next cycle.
