"""Liberty, the bottom stage: the one reader and table model (read.py), the one writer and its jinja2
templates (write.py, templates/), the merge of per-cell files (merge.py). It imports no other stage."""
