### Test notes

A hand-written test paragraph.
