* ==============================================================================
* model_deck_part.spice : one configured cell and one kept block
* ==============================================================================

.subckt drawn_core a b
* inside the drawn core
r1 a b 1k
.ends drawn_core

.subckt kept_block a b
r1 a b 2k
.ends kept_block
.end
