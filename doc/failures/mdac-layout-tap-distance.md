# MDAC layout: diffusion too far from its tap

## What was seen

The first full drawing of the MDAC core had no error in the KLayout deck, but Magic's full rules reported 250 places of LU.3, P diffusion more than 15 um from an N tap.

## Cause

Every device had one tap row under its source strap. The 20 um fingers of the `pfet_01v8_lvt` switches and the 15 to 16.5 um fingers of the OTA's PMOS devices put the top of the diffusion 17 to 22 um from that row.

## Fix

A device whose fingers are wider than 8 um gets a second tap row above its drain strap, tied to the same bulk pin. Both decks now report no error.
