# =============================================================================
# op_known_misses.toml  .op misses of ra_cl that stand, with their reasons
# =============================================================================
# Every device of the present sizing agrees within 5 % (liagm opcheck), so
# the list is empty. An entry reads:
#
# [[miss]]
# device   = "M1P"
# quantity = "id"
# reason   = "what analysis shows to be the model's"
