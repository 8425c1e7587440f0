# Layout: a transistor unit went missing

## Cause
Magic refuses to keep an instance that lies exactly on an identical copy of the same cell, and it makes that check on every move. A unit placed beside its twin and then moved west before it was moved south passed over the twin on its way, so Magic dropped it and the next placement read an empty box.

## Fix
The placement proc puts each unit 2 mm off to the east, moves it south first and west last, so that it never lands on a twin on its way.
