* model_deck_top.sp : deck whose includes the model's expander inlines
* ==============================================================================

.include model_deck_part.spice
.include swapped.spice
x1 a b kept_block
x2 a b drawn_core
.end
