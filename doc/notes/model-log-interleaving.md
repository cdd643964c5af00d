# A figure of the divider fit split by a note

## Symptom

The model fit at ff_cold stopped with "divider: no figure isupply_10". The log held `isupply_10 Note: Starting dynamic gmin stepping`, with the value missing from the line.

## Cause

The decks run ngspice with stdout and stderr in one log. stdout is block-buffered when it goes to a file and stderr is not, so the operating point's note on stderr was written in the middle of a printed line. Only the divider deck prints figures between operating points, so the other decks never showed it.

## Fix

decks.simulate runs ngspice under `stdbuf -oL`, as signoff does for its own decks. The fit still fails a run whose figure line is missing or garbled, which is how this one was caught.
