Design notes
============

Each entry is a design failure met while the blocks were built, with its cause and the fix that was made.
The run that showed it is named in each entry.

