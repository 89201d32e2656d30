# Link parameters: the reader refused the files that `make model-params` writes

The band map reads each corner's ring curves with `link_params.read_parameters`. On model/tt.params it stopped with "float() argument must be a string or a real number, not 'list'". The params command adds the detector's threshold at mean ± 3 sigma (sigdet_threshold_low3 and sigdet_threshold_high3), and the reader kept every key outside its list of scalars as a list, so the check that follows took those two for lists. The model and the logic bench read the file with their own readers, so nothing had read it this way before.

The reader now keeps the two spread keys as numbers, like the other scalars, and a unit test writes a file with them and reads it back.
