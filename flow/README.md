# flow

The logic's OpenROAD flow script (asap7, slow and fast corners, 5 % derate) is not built yet; its
rows stand in `signoff/pending`.
