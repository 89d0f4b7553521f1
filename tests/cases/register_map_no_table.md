# Part

## Overview

A small block with three registers.

| Signal | Meaning |
|---|---|
| clk | Clock |

## Register map

Unused bits read 0.


### Notes

Text below the table.

## Timing

| Parameter | Value |
|---|---|
| Clock | 50 MHz |
