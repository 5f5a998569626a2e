* wb_feedback stand-in: the reader looks only for this file
